* pa_predrv: pre-driver of the PA on its own regulated rail VDR.
.subckt pa_predrv IN DRV DRV_EN BIAS_EN DBIAS VDR VDDB VSS

* ---- enables: ENB = not DRV_EN, BENB = not BIAS_EN (VDDB logic, DC only), and ENBR = not DRV_EN
* at VDR's level for the chain's switches, so that no gate of the chain carries VDDB's tone.
* The enable inverters (BIAS_EN's through BJ) are thick-oxide: the enables come from logic
* outputs that overshoot VDDB (DRV_EN reached 1.99 V at VDDB 1.92 in onoff), which a thin device
* with its drain at VSS would see as 2.0 V across its gate.
XMPI ENB DRV_EN VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNI ENB DRV_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CENB: 0.8 pF beside MNDUM's ~0.2 pF of gate, so that DRV_EN's 100 ps rise, coupled through
* MPI's and MNI's Cgd before they switch, lifts ENB by under 3 mV over VDDB (20 mV without it, and
* MNDUM is thin). ENB falls in 6-10 ns. An RC before MPI and MNI would take their gate load off
* the pin and raise its buffer's own overshoot.
XCENB ENB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* RBJ, CBJ: BENB's inverter takes BIAS_EN through 10 kohm res_high_po (w 0.69, 20.7 um) and a
* 10 x 10 um MIM (~0.2 pF), ~2 ns. From the pin's ~100 ps rise, MPJ's and MNJ's Cgd had kicked
* BENB 35 mV over VDDB before the inverter switched (MBX's and MPRS's gates at 1.955 V,
* bias_pulse, ss_cold, VDDB 1.92).
* BJ also takes MPOFF's and MPOFM's gates (below).
XRBJ BIAS_EN BJ VSS sky130_fd_pr__res_high_po w=0.69 l=20.7
XCBJ BJ VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* CBE: a 2 um square MIM (~12 fF) on the pin, the gate load that MPOFF and MPOFM would put there:
* BIAS_EN's buffer undershoots VSS at its rise by less with more load on its output
XCBE BIAS_EN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMPJ BENB BJ VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNJ BENB BJ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPK ENBR DRV_EN VDR VDR sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNK ENBR DRV_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPL ENR ENBR VDR VDR sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL ENR ENBR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- regulator target: 0.496 VDDB from a res_high_po divider (w 1, 5.2 over 5.1 kohm, 175 uA
* at 1.8 V), filtered by two RC sections of ~2 MHz each: the divider's 2.6 kohm into C1 and R2
* into C2 (31 pF each), ~40 dB at 20 MHz, 1% in ~0.5 us. The error amplifier compares it with
* 0.56 VDR, so VDR = 0.875 VDDB's DC. The top switch opens with BIAS_EN low: the target then
* starts from VSS and rises with the filter.
XMPRS RT BENB VDDB VDDB sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=90.32 ps=112.9
* CRT: holds RT when BENB falls; without it MPRS's overlap pulled RT to -66 mV and MPRS saw
* 1.97 V (onoff, tt, VDDB 1.92); 1.8 pF leaves -2 mV
XCRT RT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRT RT TA VSS sky130_fd_pr__res_high_po w=1 l=15.4
XRB TA VSS VSS sky130_fd_pr__res_high_po w=1 l=15.2
XC1 TA VSS sky130_fd_pr__cap_mim_m3_1 w=62 l=62 m=4 mult=4
* C2 is the last section, so the amplifier's input capacitances reach it only at -80 dB
XR2 TA REF VSS sky130_fd_pr__res_high_po w=1 l=7.6
XC2 REF VSS sky130_fd_pr__cap_mim_m3_1 w=62 l=62 m=4 mult=4

* ---- VDR sense divider: 0.56 (35.3 over 44.9 kohm, the target's width, so the two ratios track);
* it puts the pair's sources ~0.2 V above VSS with the pass gate down to ~0.4 V (ss_cold, 1.62 V)
XRF1 VDR FBD VSS sky130_fd_pr__res_high_po w=1 l=110
XRF2 FBD VSS VSS sky130_fd_pr__res_high_po w=1 l=140
* CFF: 0.5 pF across the upper leg, a zero at ~9 MHz (phase margin 55 -> 60 deg at worst); it
* also holds FBD when the tails start, which had kicked it to -24 mV under MN1's drain at VDDB
XCFF VDR FBD sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- amplifier bias from DBIAS: 20 uA into a diode of ten units (2 uA each); unit nfet_01v8
* 2/2. A set of units on the same nets is one instance: m copies the unit and mult gives the
* kit's mismatch of that many units (sigma / sqrt(mult)), what their separate draws average to.
* Off, BENB pulls the mirror's gate to VSS through MBX, at L 1 so that DBIAS falls over ~25 ns:
* at L 0.15 it fell in ~13 ns, and the tails' gate capacitance pulled S1 and S2 down with it.
XMB DBIAS DBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
XMBX DBIAS BENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- error amplifier: low-Vt nfet pair in weak inversion, an 80 uA tail (forty units) on each
* source and the sources bridged by RBR (no DC across it), cascoded low-Vt pfet mirror.
* RBR (~13 kohm) sets the low-frequency gm, ~70 uS; CBR (11 pF) across it lets the pair's own
* gm through above ~1.1 MHz, a zero that takes the slope back to one above VDR's own pole (the
* chain's load against the decap), so the loop crossed at 2-3 MHz with half these tails. The
* dominant pole is the pass gate's ~23 pF (with CPG), which the tails' 160 uA slew at ~6 V/us on
* start-up (half of it started VDR ~0.1 us later, and VG1 settled later with it). RBR trades how
* fast a sag (the chain's current stepping by 5 mA when the carrier starts) is pulled back
* against the phase margin: at ss_cold VDR was 4.9 / 3.0 / 2.0% low 400 ns after such a step
* with 18 / 13 / 9 kohm, and the least margin 63 / 55 / 44 deg. A 1% tail mismatch leaves ~3 mV
* of offset.
XMT1 S1 DBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40 mult=40
XMT2 S2 DBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40 mult=40
XMN1 PM FBD S1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=8.7 as=11.6 pd=48.7 ps=64.9
XMN2 PG REF S2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=8.7 as=11.6 pd=48.7 ps=64.9
XRBR S1 S2 VSS sky130_fd_pr__res_high_po w=0.35 l=13
XCBR S1 S2 sky130_fd_pr__cap_mim_m3_1 w=75 l=75
* ---- off hold of the pair's sources
* After a ~100 ns enable the pair is still off when BIAS_EN falls, and the tails' gate capacitance
* dragged the floating S1 and S2 to -0.27 V as DBIAS fell, with PM and PG at VDDB (MN1 and MN2 at
* 2.21 V). MSX1 and MSX2 hold them on VSS while off. MSXE joins them, since a disable in the
* loop's start-up leaves ~0.2 V across CBR. CS1 and CS2 (~4 pF) take the switches' charge as BENB
* falls with the tails still off, and lower the bridge's zero by ~15%.
XMSX1 S1 BENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSX2 S2 BENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSXE S1 BENB S2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCS1 S1 VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCS2 S2 VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* MD1, MD2: open only on a large error (start-up), so that the tails' full 160 uA then reaches
* the pass gate instead of what RBR passes
XMD1 S1 S1 S2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 S2 S2 S1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror 64/4 and cascodes 64/1, low-Vt, weak inversion at 40 uA: headroom down to a pass gate
* ~0.4 V above VSS
XMP1 C1 PM VDDB VDDB sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8
XMPC1 PM VCB C1 VDDB sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8
XMP2 C2 PM VDDB VDDB sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8
XMPC2 PG VCB C2 VDDB sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8
* cascode bias: 2 uA through RCB (~150 kohm) and a diode like the cascodes: the mirror devices
* keep ~0.3 V across them
XMTC VCB DBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCB VDDB NCB VSS sky130_fd_pr__res_high_po w=0.35 l=154
XMPCB VCB VCB NCB VDDB sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCCB VCB VDDB sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- pass device: pfet_01v8 6 mm at L 0.5 (60 x 5 fingers of 20 um), 1-2 uA/um at the chain's
* 6-11 mA: Vdsat 0.11-0.16 V, so it stays saturated at ~0.2 V of dropout, and its gds (2-4 mS)
* against VDR's decap sets the rejection at 20 MHz. Its own ~15 pF of gate to VDDB holds the
* gate on VDDB above the loop's band. Off (BIAS_EN low): gate to VDDB.
XMPASS VDR PG VDDB VDDB sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=8.7 as=11.6 pd=61.74 ps=82.32 m=60 mult=60
* CPG: 7.7 pF (62 um square) from the gate to VDDB, beside the pass device's own ~15 pF against
* its ~2 pF of Cgd to the quiet VDR: the gate keeps closer to VDDB's tone (what is left of the
* tone across VSG drives the pass device's gm, the larger term at ff_hot without CPG); more
* would slow the gate's start-up
XCPG PG VDDB sky130_fd_pr__cap_mim_m3_1 w=62 l=62
* MPOFF lifts the pass gate within ~0.1 us, so that VDDB stops feeding the dummy load soon after
* BIAS_EN falls. MPOFF and MPOFM take BIAS_EN behind RBJ and CBJ (BJ, ~2 ns): the pin itself
* undershoots VSS by ~11 mV at its rise, which on the tone's crest put 1.951 V across them.
XMPOFF PG BJ VDDB VDDB sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOFM PM BJ VDDB VDDB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- dummy load: the chain's running current while DRV_EN is low (VDR neither floats up while
* idle nor steps when the chain starts); with BIAS_EN low it also discharges VDR
* RDUM is a little under the chain's current at tt: its own current rises at the low-R corners,
* where the chain's does not
XRDUM VDR DM VSS sky130_fd_pr__res_high_po w=9.6 l=3.6
XMNDUM DM ENB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=10 mult=10

* ---- chain on VDR: INV_P -> AP, INV_N -> AN, then the gate stage and the driving stage; every
* chain pfet has its well on VDR, since a well on VDDB would carry the tone into the thresholds
* Low-Vt input stage: pfet_01v8's |Vt| reaches ~0.95 V at ss_cold, too close to a 1.42 V rail for
* IN's +-0.55 V to switch it (pfet_01v8_lvt's shortest L is 0.35).
* INV_P (32/16 um): strong pfet, trip above mid; INV_N (64/48 um): strong nfet, trip below mid.
* On IN's rise AN falls before AP, and AP rises before AN on its fall.
XMPA AP IN VDR VDR sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=4 mult=4
XMNA AP IN SA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=4 mult=4
XMNAF SA ENR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=5 mult=5
XMPBH SB ENBR VDR VDR sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=24 mult=24
XMPB AN IN SB VDR sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=8 mult=8
XMNB AN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=12 mult=12
* self-bias: RFA, RFB (~11 k each) average AP and AN into FB; RFC (~3 k) returns it to IN
XRFA AP FB VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRFB AN FB VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRFC FB IN VSS sky130_fd_pr__res_high_po w=0.35 l=2
* off pulls: AP to VDR and AN to VSS, which turn MND and MPD off through the gate stage; DC only
XMPX AP ENR VDR VDR sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNX AN ENBR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- gate stage: AN -> GP, AP -> GN
* Crossed, so that INV_N's early fall turns MPD off and INV_P's early rise turns MND off (break
* before make). Its pfets are pfet_01v8 at L 0.15: with their gates swinging rail to rail they
* give the low-Vt pfet's current for less than half its gate.
XMPE GP AN VDR VDR sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=8 mult=8
XMNE GP AN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=5 mult=5
XMPF GN AP VDR VDR sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=6 mult=6
XMNF GN AP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=4 mult=4

* ---- driving stage: DRV rail to rail (VSS to VDR) into Cc
* MPD 360 um and MND 130 um hold the pre-driver within its power at tt; wider gains little G1.
XMPD DRV GP VDR VDR sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=36 mult=36
XMND DRV GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=13 mult=13
* off divider: 2 x ~10 k res_high_po, DRV at VDR/2 (the running average of DRV); 40 k let DRV
* trail VDR's start by ~0.1 us and push its step through Cc into VG1 later (startup, ss_cold)
XRD1 VDR DRV VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRD2 DRV VSS VSS sky130_fd_pr__res_high_po w=0.35 l=10

XW IN AP AN GP GN SA SB FB DRV PG PM REF TA S1 S2 FBD VDR BENB BJ ENB VSS pa_predrv_wires
.ends pa_predrv
