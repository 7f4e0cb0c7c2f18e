# pa_predrv regulator: VDR came up after DRV_EN at ss_cold

**What failed.** With 15 pF from the pass gate to VDDB (added for the rejection at ff_hot) and
20 uA tails, VDR stayed at 0 V for 1.9 us after BIAS_EN at ss_cold, VDDB 1.62 V, and reached
1.43 V only after ~2.8 us (scratch bench: pa_predrv, pa_ref, pa_decap, pa_pcell, no carrier,
BIAS_EN from a logic inverter, DRV_EN low). pa_ctrl raises DRV_EN 1.25 us after BIAS_EN.

**Cause.** Two delays in series. The error amplifier's pair sinks nothing until the filtered
target REF passes ~0.7 V (the pair's VGS at -40 C plus its tails' headroom), which the two RC
sections reach ~0.4 us after BIAS_EN; then the tails pull the gate from VDDB to the pass device's
~1.2 V of VSG at ss_cold through ~30 pF.

**Fix.** 7.7 pF instead of 15 pF from the gate to VDDB (31.4 dB of rejection at ff_hot in an .ac
of the idle rail, against 31.8 with 15 pF and 28.9 without), 40 uA tails with a 64 um mirror, and
nfet diodes across the bridge so that the full 80 uA reaches the gate. VDR now leaves 0 V ~1.0 us
after BIAS_EN at ss_cold, peaks at 1.56 V (+9%, the chain idle) at ~1.2 us and is within 1.5%
at 1.8 us: at DRV_EN it is still settling. Open: the target filter's wake-up (REF starting from
VSS) sets most of that time.
