* pa_load_wires: estimated wire loads of pa_load's lumped network (it stays schematic).
* Plain C to VSS, thick top metal at ~0.08 fF/um for 6 um wide straps.
.subckt pa_load_wires D P N RFOUT VSS
* D: 150 um strap from M2's drain to the coils
CD D VSS 12f
* P: 100 um between the coils and the DC block
CP P VSS 8f
* N: 80 um between L1, L2 and C2
CN N VSS 6f
* RFOUT: 150 um to the pad
CO RFOUT VSS 12f
.ends pa_load_wires
