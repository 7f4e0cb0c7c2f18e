* pa_pcell: the cascode power cell.
* DRV -> Cc -> G1 (AC coupling of the pre-driver onto M1's gate); VG1 -> Rg -> G1 (DC bias);
* M1 thin nfet_01v8 L 0.15 (gain at 2.4 GHz), M2 thick nfet_g5v0d10v5 L 0.5 (D peaks near pi*VDDPA).
* Tables: build/tables (make tables). Sized at ss_hot and ss_cold, VDDPA and VDDB 1.62 V: whole-PA
* runs listed in doc/notes/pcell-slow-corners.md (widths, VG1, VG2 and the load, tried there).
* Drawn by layout/core.py, whose pa_pcell constants carry these sizes: change both together.
.subckt pa_pcell DRV VG1 VG2 D VSS
* M1: 800 um as 80 x (2 fingers of 5 um). Ron x W ~1030 ohm um at Vgs 1.4 V (tt table): 1.3 ohm,
* small beside Ropt; 600 -> 800 um (with M2 1600 -> 2000 um) raised Pout from 13.4 to 13.9 dBm.
* Cgg ~0.86 fF/um: 0.69 pF on G1.
XM1 X G1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=80 mult=80
* M2: 2000 um as 200 x (2 fingers of 5 um). The thick cascode limits the RF current (ID/W at
* Vgs 1.8 V is ~110 uA/um against the thin device's 450, tt table): Pout rose from 16.8 to 26 mW
* as M2 went from 800 to 1600 um with an ideal square drive. Its drain capacitance (Cdd ~0.11
* fF/um plus Cgd) is what pa_load's LX resonates at 2f0 (Cd 0.92 pF with wiring); wider M2 costs
* network efficiency (doc/notes/load-topology.md). At ss, 1.62 V, 2000 um gives the most output:
* 1400 um loses ~1 dB, 3000 um gains nothing because node X takes the extra current (gate at
* 0.99 VDDPA from pa_ref).
XM2 D VG2 X VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=200 mult=200
* Cc: 6 pF (3 x 31.6 um square MIM), ~9 x M1's Cgg so G1 keeps ~85-90% of DRV's swing.
XCC DRV G1 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=3 mult=3
* Rg: ~1.4 kohm res_high_po (0.41 kohm head + 325 ohm/sq x 2.15/0.69): Rg (Cc + Cgg) = 9.5 ns,
* under the plan's 10 ns; G1's ~0.8 V swing loses ~0.2 mW into it.
XRG VG1 G1 VSS sky130_fd_pr__res_high_po w=0.69 l=1.9
.ends pa_pcell
