* pa_pcell_wires: estimated wire loads of pa_pcell until it is drawn (then this cell is dropped).
* Plain C to VSS: met1-met3 at ~0.1 fF/um for narrow wires, wide straps ~0.04 fF/um2 of area.
.subckt pa_pcell_wires DRV G1 X D VSS
* DRV: 60 um of met2 from the pre-driver to Cc
CDRV DRV VSS 6f
* G1: gate strap along 60 cells x 1.5 um pitch, met1 ~ 100 um
CG1 G1 VSS 10f
* X: wide met1/met2 strap between M1 and M2, ~120 um x 4 um
CX X VSS 20f
* D: wide met3/met4 drain strap, ~150 um x 6 um, to the load
CD D VSS 40f
.ends pa_pcell_wires
