* pa_predrv_wires: estimated wire loads of pa_predrv (second cut: INV_N on the quiet rail VQ) until
* it is drawn (then this cell is dropped). Plain C to VSS, met1-met3 at ~0.1 fF/um.
.subckt pa_predrv_wires IN AP AN VQ SNA FB DRV VSS
* IN: input pin to the four stage-1 gates and RFC, ~50 um of met2
CIN IN VSS 5f
* AP: INV_P's drains to MPD's gate strap (16 cells), ~80 um of met1/met2
CAP AP VSS 8f
* AN: INV_N's drains to MND's gate strap (32 cells), ~100 um of met1/met2
CAN AN VSS 10f
* VQ: follower source to INV_N's pfets and CQ, ~50 um of wide met1 strap (~0.2 fF/um)
CVQ VQ VSS 10f
* SNA: MNEN's drains to INV_P's nfet sources, ~20 um of met1
CSNA SNA VSS 2f
* FB: feedback node between the three resistors, ~20 um of met1
CFB FB VSS 2f
* DRV: driving stage's drain strap to the pin, ~90 um of met2
CDRV DRV VSS 9f
.ends pa_predrv_wires
