# pa_predrv: MN1 saw 1.96 V when the amplifier's tails started

**What failed.** In onoff at ss_hot with VDDB 1.92 V the pre-driver's largest terminal voltage was
1.961 V, MN1's gate to drain, ~75 ns after BIAS_EN rose (project row predrv_stress, 1.95 V).

**Cause.** Until the amplifier runs, MN1's drain PM sits at VDDB and its gate FBD, the tap of the
VDR sense divider, at VSS, since VDR is still low. When DBIAS came up, the tail node S1 jumped by
0.28 V and fell back within a few ns. MN1's gate-source capacitance took FBD with it, and FBD
(~20 kohm from the divider) went to -24 mV.

**Fix.** CFF, a 0.5 pF MIM across the divider's upper leg from VDR to FBD. It ties FBD to VDR,
which the 2.4 nF decap holds, and adds a zero at ~9 MHz. In a short deck (onoff's netlist at
ss_hot, VDDB 1.92, without the carrier, to 1.5 us) FBD then dips to -3.5 mV and MN1's peak is
1.940 V, VDDB's own peak. The least phase margin of regloop rose from 55.2 to 60.2 degrees
(1 pF gave 62.8, with no further gain in the kick).
