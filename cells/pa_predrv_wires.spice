* pa_predrv_wires: estimated wire loads of pa_predrv until it is drawn (then this cell is dropped).
* Plain C to VSS, met1-met3 at ~0.1 fF/um.
.subckt pa_predrv_wires IN AP AN GP GN SA SB FB DRV PG PM REF TA S1 S2 FBD VDR BENB BJ ENB VSS
* IN: input pin to the four stage-1 gates and RFC, ~50 um of met2
CIN IN VSS 5f
* AP, AN: the input stage's drains to the gate stage, ~40 um each of met1/met2
CAP AP VSS 4f
CAN AN VSS 4f
* GP: the gate stage to MPD's gate strap (36 cells), ~100 um of met1/met2
CGP GP VSS 10f
* GN: the gate stage to MND's gate strap (13 cells), ~60 um of met1/met2
CGN GN VSS 6f
* SA, SB: INV_P's footer and INV_N's header rails, ~30 um each of met1
CSA SA VSS 3f
CSB SB VSS 3f
* FB: feedback node between the three resistors, ~20 um of met1
CFB FB VSS 2f
* DRV: driving stage's drain strap to the pin, ~80 um of met2
CDRV DRV VSS 8f
* PG: amplifier output along the pass device's gate strap, ~300 um of met2 over its 60 cells
CPG PG VSS 30f
* PM: mirror gate, ~20 um of met1
CPM PM VSS 2f
* REF, TA: target filter nodes between the divider, the MIMs and the amplifier, ~60 um each
CREF REF VSS 6f
CTA TA VSS 6f
* S1, S2: the pair's sources and RBR's ends, ~40 um each of met1
CS1 S1 VSS 4f
CS2 S2 VSS 4f
* FBD: sense divider's tap to the pair, ~30 um of met1
CFBD FBD VSS 3f
* BENB: the bias enable's inverter to MPRS, MBX and the pair's switches, ~100 um of met1/met2
CBENB BENB VSS 10f
* BJ: RBJ and CBJ to the inverter's gates and on to MPOFF and MPOFM at the pass device's gate
* strap, ~80 um of met1/met2
CBJ BJ VSS 8f
* ENB: the enable inverter to MNDUM's ten cells beside RDUM, ~60 um of met1/met2
CENB ENB VSS 6f
* VDR: the rail's own strap is part of pa_decap's MOS caps; ~200 um of wide met3 to the chain
CVDR VDR VSS 40f
.ends pa_predrv_wires
