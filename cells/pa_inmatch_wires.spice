* pa_inmatch_wires: estimated wire loads of pa_inmatch until it is drawn (then this cell is dropped).
* Plain C to VSS; met3-met4 at ~0.1 fF/um for the 3 um RF straps, plus the MIM bottom-plate share.
.subckt pa_inmatch_wires RFIN N1 IN N2 VSS
* RFIN: pad to CDC, ~150 um of 3 um met4 (0.1 fF/um)
CRFIN RFIN VSS 15f
* N1: CDC to the coil, ~80 um of met4 (0.1 fF/um)
CN1 N1 VSS 8f
* IN: coil to CSH, RSH and the pre-driver input, ~120 um of met3 (0.1 fF/um)
CIN IN VSS 12f
* N2: RSH to CAC, ~40 um of met2 (0.1 fF/um)
CN2 N2 VSS 4f
.ends pa_inmatch_wires
