# pa_load: the 2f0 trap's MIM saw 5.09 V when the stage started

**What failed.** In onoff at ff_cold with VDDB 1.92 V, the peak across CPT, the 2f0 trap's
capacitor from Q to VSS, was 5.09 V against the MIM's 5 V (project row mim_stress). It came
3 ns after DRV_EN rose. In the on-window the same node peaked at 4.45 V, and at ff_cold with
VDDB 1.62 it reached 4.97 V.

**Cause.** Q carries VDDPA's DC through LPT and the trap's 2f0 swing on top of it, and the load's
tanks overshoot for a few periods when the stage starts (D reached 6.14 V against 5.32 V in the
on-window).

**Fix.** CPT as two MIMs in series (2.8 pF each, 37.33 um square) with a pair of ~50 kohm
res_high_po holding the middle at half the DC, as the 3f0 trap's C3 already was. The pair's
total matches the single MIM within 0.2% at tt (an .ac of both), so loadz's figures stay; each
MIM now holds about half of Q's peak. design/loadnet.py counts CPT as two units in series.
