* pa_predrv: pre-driver of the PA. IN (from pa_inmatch) -> DRV (to pa_pcell's Cc).
* Second cut for R2. Stage 1 is two self-biased inverters on IN (res_high_po feedback through FB):
*   INV_P (MPA/MNA) on VDDB drives AP, the gate of the driving pfet MPD (as in the first cut);
*   INV_N (MPB/MNB) on VQ, a quiet local rail, drives AN, the gate of the driving nfet MND, from
*   VSS to VQ: the gate drive of MND no longer follows VDDB.
* VQ (~1.2 V) is the source of a native follower MNF whose gate VR is DBIAS's 20 uA in RR plus the
* diode MNR (a VDDB-independent current into a VDDB-independent load).
* The measured delay is the mean of DRV's two edges: the rising edge (INV_P, MPD) still speeds up
* with VDDB; the falling edge (INV_N on VQ, MND at a fixed gate drive moving VDDB/2 of charge) now
* slows down with it, and the two are set against each other.
* Break-before-make by trip points: INV_N on VQ trips near VQ/2, INV_P on VDDB near VDDB/2, and IN
* (self-biased between them, +-0.55 V) crosses INV_N's trip first when it rises (MND off before MPD
* on) and INV_P's first when it falls (MPD off before MND on).
* DRV_EN low: INV_P's pull-down is cut (MNEN) and AP pulled to VDDB; the follower's gate is pulled
* to VSS (MNBX), so VQ falls and AN is held at VSS (MNX): the driving stage is tri-stated, and the
* res_high_po divider RD1/RD2 holds DRV at VDDB/2, the running average of DRV, so that Cc already
* holds the running offset at enable (R6).
* DBIAS: 20 uA sourced by pa_ref, terminated here in RR + MNR (VR ~1.2 V at tt).
* Status (doc/notes/predrv-r2-attempts.md, attempt 11): -0.5 ps/V and G1 1.56 V pp at tt, but
* -26.5 and -20.5 ps/V at tt and ff_hot with VDDB 1.62; at ss_cold AN does not reach VQ (~1.17 V)
* within the half period and G1 swings 0.22 V pp; DRV overshoots to peak |Vds| 1.96-2.02 V at
* VDDB 1.92: open.
.subckt pa_predrv IN DRV DRV_EN DBIAS VDDB VSS
* ---- enable: ENB = not DRV_EN (VDDB logic); minimum-size, DC only
XMPI ENB DRV_EN VDDB VDDB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI ENB DRV_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- quiet rail VQ
* RR ~23 k res_high_po and MNR diode (4/0.5) in series: VR = Vgs(MNR) + 20 uA RR ~1.2 V at tt,
* below the reference's compliance (VDDB - 0.35 V at VDDB 1.62)
XRR DBIAS NR VSS sky130_fd_pr__res_high_po w=0.35 l=22
XMNR NR NR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* off: DBIAS to VSS (the 20 uA goes there), so that MNF and VQ are off and MNX holds AN at VSS
XMNBX DBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CVR: 2 pF on the follower's gate, holds VR against the kick through MNF's Cgs
XCVR DBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* MNF: native 3.3 V follower, 200 um (20 x 2 fingers of 5 um; the kit's native has L 0.5 only):
* Vgs ~0 at INV_N's few mA, so VQ ~ VR; its drain on VDDB, its source the quiet rail
XMNF VDDB DBIAS VQ VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=20
* CQ: 8 pF (2 x 45 um square MIM) on VQ: INV_N's charge per carrier cycle (~0.3 pC) moves VQ ~40 mV
XCQ VQ VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 m=2
* ---- INV_P -> AP (gate of MPD), on VDDB
* MPA 32 um, MNA 24 um under the enable nfet MNEN 48 um (MPD's turn-on, AP's fall, a little slower)
XMPA AP IN VDDB VDDB sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=4
XMNA AP IN SNA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=6
XMNEN SNA DRV_EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=12
* ---- INV_N -> AN (gate of MND), on VQ
* MNB 24 um (AN's fall, MND off); MPB 256 um (AN's rise, MND on): wide for the edge from 1.2 V
* into MND's ~0.25 pF, and the slower rising edge of AN sets the balance of the two edges' delays
* (128 um gave -24.5 ps/V at tt, 256 um -0.5 ps/V); it adds ~0.2 pF on IN (S11 -16.6 dB at tt)
XMPB AN IN VQ VQ sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=32
XMNB AN IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=6
* ---- self-bias: RFA, RFB (~11 k each) average AP and AN into FB; RFC (~3 k) returns it to IN.
* Total ~8.5 k on IN's ~6.5 pF of coupling caps: RC ~55 ns.
XRFA AP FB VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRFB AN FB VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRFC FB IN VSS sky130_fd_pr__res_high_po w=0.35 l=2
* ---- off pulls: AP to VDDB, AN to VSS (driving stage tri-stated); small, DC only
XMPX AP DRV_EN VDDB VDDB sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNX AN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- driving stage: MPD 160 um (gate drive VDDB, as in the first cut); MND 160 um low-Vt (gate
* drive VQ ~1.2 V: the lvt's lower threshold is much of its overdrive at ss_cold; against the first
* cut's 70 um at VDDB)
XMPD DRV AP VDDB VDDB sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=16
XMND DRV AN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=32
* ---- off divider: 2 x ~40 k res_high_po, DRV at VDDB/2 (23 uA from VDDB)
XRD1 VDDB DRV VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRD2 DRV VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40
XW IN AP AN VQ SNA FB DRV VSS pa_predrv_wires
.ends pa_predrv
