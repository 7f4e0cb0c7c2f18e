# pa_ref: VG1 charged at the leg's own current (start-up slow)

**What failed.** In the startup bench at tt, VG1 rose from VSS to its level at ~1.3 V/us on
both the supply ramp and the re-enable, and settle_us was 1.27 us (VDDB 1.62 V), with VG1 the
slower signal; the re-enable window alone took 0.54 us.

**Cause.** The start-up's sense transistor (MSNS) had its gate on VN, the core's NMOS gate line.
VN is a small node, so the kick ended within tens of ns of the enable, and from then on the
~16 pF on VG1 (its decap, Cc and M1's gate through Rg) was charged by the 20 uA of the VG1 leg
alone: 0.65 V x 16 pF / 20 uA ~ 0.5 us of slewing, not the ~50-70 ns small-signal time constant.

**Fix.** MSNS's gate moved to VG1: the kick now holds the mirror's gate line down, with every
leg at several times its current, until VG1 reaches ~0.45 V, and then stops. With the present
pa_ref (20 uA core, 18 pF on VG1), VG1 settles 0.17-0.32 us after a re-enable over the five
corners, and settle_us is set by VG2 following the 1 us ramp (1.09-1.21 us). VG1 overshoots its
level by 50-90 mV for ~100 ns after a re-enable (peak 0.76 V at tt, 0.82 V at ss_cold, VDDB
1.92 V), inside M1's gate rating.
