* pa_predrv_wires: estimated wire loads of pa_predrv until it is drawn (then this cell is dropped).
* Plain C to VSS, met1-met3 at ~0.1 fF/um.
.subckt pa_predrv_wires IN AP AN SNA SPB FB DRV VSS
* IN: input pin to the four stage-1 gates and RFC, ~50 um of met2
CIN IN VSS 5f
* AP: INV_P's drains to MPD's gate strap (16 cells), ~80 um of met1/met2
CAP AP VSS 8f
* AN: INV_N's drains to MND's gate strap (7 cells), ~50 um of met1/met2
CAN AN VSS 5f
* SNA, SPB: starved source rails along the mirror rows, ~40 um each of met1
CSNA SNA VSS 4f
CSPB SPB VSS 4f
* FB: feedback node between the three resistors, ~20 um of met1
CFB FB VSS 2f
* DRV: driving stage's drain strap to the pin, ~80 um of met2
CDRV DRV VSS 8f
.ends pa_predrv_wires
