* pa_boost_wires: estimated wire loads of pa_boost until it is drawn (then this cell is dropped).
* Plain C to VSS, met1-met3 at ~0.1 fF/um.
.subckt pa_boost_wires T1 T2 B1 B2 VBST VG2 VXT DG OKC OS GS VSS
* T1, T2: flying caps' top plates to the four switches, ~60 um each of met4
CT1 T1 VSS 6f
CT2 T2 VSS 6f
* B1, B2: drivers to the bottom plates, ~40 um of met2, and each plate's met3 over substrate
* (~2000 um2 at ~0.035 fF/um2)
CB1 B1 VSS 75f
CB2 B2 VSS 75f
* VBST: the four switches, the holding cap, the discharge switch and the leg, ~200 um
CVBST VBST VSS 20f
* VG2: the leg to pa_decap and pa_pcell's gate strap, ~300 um of met3
CVG2 VG2 VSS 30f
* VXT: pa_ref's tap to the replica, ~100 um
CVXT VXT VSS 10f
* DG: the level shifter to the discharge switch and the divider's foot, ~100 um
CDG DG VSS 10f
* OKC: the detector's sense node, ~30 um
COKC OKC VSS 3f
* OS, GS: the stacked nodes of the two NAND gates, ~10 um each
COS OS VSS 1f
CGS GS VSS 1f
.ends pa_boost_wires
