# One ss_cold mismatch sample leaves the PA at -21 dBm

**What failed.** In `signoff run signoff/pa.toml`, row pout_mc, the pa bench's ss_cold sample 2
gave -21.3 dBm (sample 4: 7.9 dBm; the others 11.2-11.6 dBm). The drain drew almost no DC
current (load_dc_drop_v 4.8 mV against ~77 mV in the other samples).

**Cause, as far as read.** Not the reference: at that sample's operating point (the run log's
initial solution) VG1 is 0.741 V and VG2 1.539 V, as in sample 1 (0.731 V, 1.539 V), and the
beta multiplier's nodes sit in their on state. DBIAS, the pre-driver's termination of the
reference current, is 0.918 V against 1.016 V in sample 1: the pre-driver's bias differs. The
likely cause, not yet shown by a run of the pre-driver alone: its starving sources MNSA (m=350)
and MPSB (m=175) copy one 0.5/0.15 um diode each (MNBD, MPBD), so the small diodes' threshold
mismatch is copied into the 7 mA and 3.5 mA starving currents, and a first stage starved much
harder than designed would not switch at 2.4 GHz at ss_cold. A first guess at the cause
was the reference's zero-current state at the operating point; the pa bench got a .nodeset on
the reference's loop for it, and the sample still failed, which ruled that out.

**Fix.** Not yet made (row pout_mc stays on signoff/pending): the mirror's reference devices
should be as large as the ratio they set needs (a diode of many units, each mismatch drawn on
its own), or the starving should go with the pre-driver's next cut (R2).

**Later.** MNSA (m=350) and MPSB (m=175) each took one mismatch draw with a single copy's spread,
19 and 13 times that of so many devices (doc/notes/mismatch-mult.md), so the sample also
overstated the mirror's error. The starving mirrors are gone (R18, doc/design_review.rst).
