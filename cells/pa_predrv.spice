* pa_predrv: pre-driver of the PA. IN (from pa_inmatch) -> DRV (to pa_pcell's Cc).
* Stage 1 is two self-biased inverters on IN (res_high_po feedback through FB):
*   INV_P (MPA/MNA) drives AP, the gate of the driving pfet MPD; its nfet side is starved
*   from the reference (MNSA, mirrored from DBIAS), so AP's falling edge (MPD turning on)
*   slews at a reference-set rate while its rising edge (MPD turning off) is fast;
*   INV_N (MPB/MNB) drives AN, the gate of the driving nfet MND; its pfet side is starved
*   (MPSB), so AN's rising edge (MND turning on) is reference-set and its falling edge fast.
* The fast turn-off and slow turn-on edges keep MPD and MND from conducting together. The starved
* edges are meant to compensate the driving stage's delay against VDDB (R2); as sized here they do
* not yet (net -50 to -110 ps/V measured, doc/notes/predrv-vddb-delay.md).
* One driving stage (MPD/MND) swings DRV rail to rail into Cc of pa_pcell.
* DRV_EN low: the starving mirrors are cut, AP is pulled to VDDB and AN to VSS (driving
* stage tri-stated), and the res_high_po divider RD1/RD2 holds DRV at VDDB/2, the running
* average of DRV, so that Cc already holds the running offset at enable (R6).
* DBIAS: 20 uA sourced by pa_ref, terminated here in the diode MNBD.
.subckt pa_predrv IN DRV DRV_EN DBIAS VDDB VSS
* ---- enable: ENB = not DRV_EN (VDDB logic); minimum-size, DC only
XMPI ENB DRV_EN VDDB VDDB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI ENB DRV_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- bias from DBIAS
* MNBD: diode for the 20 uA, 0.5/0.15: ~40 uA/um, Vov ~0.3 V so that the starving mirror is
* small (little drain capacitance at SNA: the starved edge is set by the current, not a reservoir)
XMNBD DBIAS DBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* CNB: 2 pF on the nfet mirror gate, holds it against the kick of MNSA's drain
XCNB DBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* MNBP: 20 uA copy into the pfet diode MPBD (same 40 uA/um density) for the pfet mirror
XMNBP PB DBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPBD PB PB VDDB VDDB sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* CPB: 2 pF from PB to VDDB, so that MPSB's source-gate voltage stays put while VDDB moves
XCPB PB VDDB sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* off: mirror gates cut (DBIAS to VSS takes the 20 uA; PB to VDDB)
XMNBX DBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPBX PB DRV_EN VDDB VDDB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- INV_P -> AP (gate of MPD)
* MPA 32 um: AP's rise (MPD off) ahead of AN's, yet slow enough that its kick through MPD's Cgd
* keeps DRV within ~20 mV of VDDB (56 um gave 51 mV at ff_hot); MNA 24 um under the 7 mA
* starving source MNSA (x350 of MNBD)
XMPA AP IN VDDB VDDB sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=4
XMNA AP IN SNA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=6
XMNSA SNA DBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=350
* ---- INV_N -> AN (gate of MND)
* MNB 12 um: AN's fall (MND off) ahead of AP's, its kick through MND's Cgd keeps DRV above -10 mV;
* MPB 24 um under the 3.5 mA starving source MPSB (x175 of MPBD)
XMPSB SPB PB VDDB VDDB sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=175
XMPB AN IN SPB VDDB sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=3
XMNB AN IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=3
* ---- self-bias: RFA, RFB (~11 k each) average AP and AN into FB; RFC (~3 k) returns it to IN.
* Total ~8.5 k on IN's ~6.5 pF of coupling caps: RC ~55 ns, loop gain ~12. Off: FB = VDDB/2.
XRFA AP FB VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRFB AN FB VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRFC FB IN VSS sky130_fd_pr__res_high_po w=0.35 l=2
* ---- off pulls: AP to VDDB, AN to VSS (driving stage tri-stated); small, DC only
XMPX AP DRV_EN VDDB VDDB sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNX AN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- driving stage: MPD 160 um, MND 70 um for <= 50 ps (20-80%) edges at G1 into Cc + Cgg at tt
XMPD DRV AP VDDB VDDB sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=16
XMND DRV AN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=7
* ---- off divider: 2 x ~40 k res_high_po, DRV at VDDB/2 (23 uA from VDDB)
XRD1 VDDB DRV VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRD2 DRV VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40
XW IN AP AN SNA SPB FB DRV VSS pa_predrv_wires
.ends pa_predrv
