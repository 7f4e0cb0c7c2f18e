# pa_predrv: DRV overshot the rails by 50 mV, over the thin devices' 1.95 V at VDDB 1.92

**What failed.** At ff_hot with VDDB 1.92 V, DRV reached 1.971 V and -0.041 V in steady state
(benches/predrv_delay.sp device peaks; per-device check run at VDDB = 1.92 exactly): MND's |Vds|
1.97 V and MPD's 1.96 V, over the 1.95 V rating, with only 30 mV between the top of the VDDB range
and the rating.

**Cause.** The turn-off edges of the driving stage's gates are deliberately fast (unstarved) so that
the driving stage breaks before it makes. A fast 1.9 V step on AP (MPD turning off, just before DRV
falls) couples through MPD's gate-drain capacitance into DRV while nothing yet drives DRV; AN's fast
fall does the same downwards. With a 56 um pull-up in INV_P and a 24 um pull-down in INV_N the kick
was ~50 mV.

**Fix.** INV_P's pfet cut to 32 um and INV_N's nfet to 12 um: the turn-off edges are still ahead of
the starved turn-on edges but slower, and DRV stays within ~1.94 V and ~-0.01 V at ff_hot, VDDB
1.92 (peak |Vds| 1.938 V in a run at VDDB 1.92). The margin is small; the bench prints the peaks at
every corner.
