# pa_ref: rejection of VDDB limited between 1 and 20 MHz

**What failed.** The first cut (10 uA core, PMOS mirror 10/2, no bypass) gave rejection_db
43.4-45.6 dB over tt, ss_cold and ff_hot with both VDDB ends: ~49.5 dB at DC, falling to
~44.6 dB between 5 and 10 MHz (VG1; VG2 stayed below -72 dB). That meets the stretch row
(>= 40 dB) but not the architecture's budget (>= 50 dB at tt, >= 45 dB worst).

**Cause.** Read from the node ripples of the psrr bench at 10 MHz (tt, VDDB 1.62 V):
- VP, the PMOS mirror's gate line, lagged VDDB by 2.6%: its capacitance to VSS (cascode drain,
  wire, overlap to VSS-referenced drains, ~50 fF) against the diode's conductance. The VG1 leg
  turns that into a ripple current, and VG1's capacitance into a voltage: in that band the VG1
  ripple is about (I_VG1/I_core) x C(VP to VSS) / C(VG1), whatever the frequency.
- The cascode bias legs amplify it: VCN (diode + 20 kohm) moved 8% and VCP 13.6% of the VDDB
  ripple, since each sits on ~28 kohm and is fed from the loop.
- At DC, the PMOS cascodes at L 0.5 had too little gain (the mirror drains moved 47 mV/V).

**Fix.** Core current 10 -> 20 uA a branch with the VG1 leg kept at 20 uA (I_VG1/I_core from 2
to 1); cascodes at L 1; the NMOS cascodes at half width (less capacitance on VP); MIM bypass
(~1.8 pF each) from VP and VCP to VDDB and from VCN to VSS, each gate line held to its own rail
with no series resistor in any supply path; VG1 decap 11 -> 18 pF (tau 41 ns at tt, 71 ns at
ss_cold). rejection_db is now 47.0-49.3 dB over the five corners and both VDDB ends (~58 dB at
DC). Still under the 50 dB budget at tt (47.9 dB, VDDB 1.62 V): the plateau near 3-5 MHz
stays, and doubling all three bypass caps gained only ~1.5 dB in a trial.
