* pa_ref_core: the circuit of pa_ref (cells/pa_ref.spice describes it), with the PMOS mirror's
* diode node VP and MP1's gate VPG as two ports; pa_ref joins them, the refloop bench opens them.
* Figures in the comments are from the tt/ss_cold/ff_hot operating points at VDDB 1.62 V.
.subckt pa_ref_core BIAS_EN VG1 VXT BIAS_OK DBIAS VDDB VDDPA VSS NDIV VP VPG

* ---- Beta multiplier core, I = 20 uA a branch at tt ----
* The core current sets the rejection of VDDB from ~1 to 20 MHz: there the VG1 ripple is about
* (I_VG1 / I_core) * C(VP to VSS) / C(VG1), since VP's diode conductance grows with I_core.
* PMOS mirror unit: pfet_01v8_lvt 40/1 (8 x 5 um fingers) at 20 uA: lvt and a low current density
* for headroom and compliance (VSG 0.59/0.76/0.44 V, Vdsat 0.15/0.10/0.20 V); every leg is its own
* instance (a unit, or a half unit for the I/2 legs) so that each draws its own mismatch.
* Branch A: MP1 -> MPC1 -> VN (the NMOS diode side).
XMP1 PA1 VPG VDDB VDDB sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* PMOS cascodes: lvt 80/1 (half the unit's density, Vdsat ~0.1 V), gate at VCP: the mirror drains
* sit at VDDB - 0.19/0.16/0.23 V, above their Vdsat, whatever the output does.
XMPC1 VN VCP PA1 VDDB sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* NMOS pair: nfet_01v8 40/1 units (8 x 5 um fingers), weak inversion at 20 uA (gm/ID ~20).
* MN1: the diode (gate VN, drain through the cascode MNC1).
* NMOS cascodes: nfet_01v8 20/1, gate at VCN: MN1 and MN2 drains at ~0.22 V; half width keeps
* their capacitance off VP.
XMNC1 VN VCN NA1 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMN1 NA1 VN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* Branch B: MP2 diode (through MPC2) on VP; MN2 = K = 8 units, separate instances for mismatch.
XMP2 PB2 VP VDDB VDDB sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMPC2 VP VCP PB2 VDDB sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMNC2 VP VCN NB2 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMN2A NB2 VN NS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMN2B NB2 VN NS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMN2C NB2 VN NS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMN2D NB2 VN NS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMN2E NB2 VN NS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMN2F NB2 VN NS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMN2G NB2 VN NS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMN2H NB2 VN NS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* Rs: res_high_po w=2, l 22 (~3.7 kohm); I = n Vt ln 8 / Rs ~ 20 uA at tt (~77 mV across it).
XRS NS VSS VSS sky130_fd_pr__res_high_po w=2 l=22

* ---- Cascode bias legs at I/2 (no current of their own until VP moves: started with the core) ----
* VCN = VGS + I/2*Rcn: MP3 (half unit) feeds an nfet 20/1 diode over Rcn = 20 kohm (w 0.69,
* ~41 um).
XMP3 VCN VP VDDB VDDB sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMND VCN VCN NCN VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRCN NCN VSS VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
* VCP = VDDB - I/2*Rcp - VSG: MN4 copies MND's current (same size, same degeneration) out of a
* PMOS diode at the cascodes' density (lvt 40/1 at I/2) under Rcp = 15 kohm (w 0.69, ~31 um).
XMN4 VCP VCN NC4 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRCN4 NC4 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
XMPD VCP VCP NCP VDDB sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XRCP VDDB NCP VSS sky130_fd_pr__res_high_po w=0.69 l=30.7

* ---- Gate-line bypass: each line held to its own rail (no series R in any supply path) ----
* VP to VDDB, 30 x 30 um MIM (~1.8 pF): VP tracks VDDB above VP's diode pole, and the pole it sets
* lies under the frequency where MN2's capacitance bypasses Rs, so the loop gain keeps its peak
* within ~2 dB of its DC value.
XCVP VP VDDB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* VCP to VDDB and VCN to VSS (~1.8 pF each): the bias legs sit on ~25 kohm (diode + Rc) and turn
* the loop's ripple into cascode-gate ripple; held above ~3 MHz, the cascodes keep rejecting.
XCVCP VCP VDDB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVCN VCN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---- VG1: I into a diode replica of M1 ----
XMPR PR VP VDDB VDDB sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMPCR VG1 VCP PR VDDB sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* Replica: nfet_01v8 10/0.15 in M1's 5 um fingers = M1/80; 20 uA -> M1 ~1.6 mA at VG1 0.67 V (tt);
* VG1's output resistance ~2.5 kohm.
XMREP VG1 VG1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- DBIAS: I sourced into the pre-driver through the cascoded pair ----
* At VDDB - 0.35 V within 1.2/0.9/2.2% of its 1 V value (VDDB 1.62 V; 2.7% at ff_hot, 1.92 V).
XMPB PB VP VDDB VDDB sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMPCB DBIAS VCP PB VDDB sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* ---- BIAS_OK: I/2 against a fixed res_high_po sink ----
* VOK = I/2*ROK ~ 1.2 V at tt (ROK and Rs both res_high_po: VOK is PTAT, 1.0-1.36 V). INV1 is
* MI1N against a fixed pull-up and trips near 0.6-0.7 V, about half of the corner's own VOK;
* INV2 restores a full VDDB-level output.
XMPK PK VP VDDB VDDB sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMPCK VOK VCP PK VDDB sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* ROK: ~120 kohm res_high_po (w 0.69, ~253 um, folded).
XROK VOK VSS VSS sky130_fd_pr__res_high_po w=0.69 l=253
* CVOK: 22 x 22 um MIM (~1 pF, tau ~120 ns with ROK). Without it the kick lifts VOK at ~1 V/ns,
* and MI1N's gate overlap carries that into OKB over VDDB; with it, ~0.08 V/ns.
XCVOK VOK VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* INV1: nfet 2/0.5 against pfet 0.42/2 with its gate on VSS (8-16 uA), a fixed pull-up whose
* channel does not couple VOK into OKB.
XMI1N OKB VOK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1P OKB VSS VDDB VDDB sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* INV2: 2 / 4 um, stiff enough that pa_boost's input stage, switching on its own detector,
* cannot kick BIAS_OK past the rails through its gate-drain overlap.
XMI2N BIAS_OK OKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2P BIAS_OK OKB VDDB VDDB sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- Start-up ----
* MK: kick, nfet 2/0.5 (~0.1-0.3 mA at full gate drive): pulls VP and its ~3 pF down in tens
* of ns; in series with MEN.
XMK VP S KS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MEN: opens the kick path while BIAS_EN is low, so the preset S draws nothing then.
XMEN KS BEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPRE: presets S to VDDB while BIAS_EN is low (re-arms the start-up on every enable).
XMPRE S BEN VDDB VDDB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* CS: 10 x 10 um MIM (~0.2 pF) from VDDB: S follows the rail on a supply ramp with BIAS_EN high,
* and MPRE's turn-off pushes it only a few mV over VDDB.
XCS VDDB S sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* MSNS: discharges S once VG1 nears its level (gate on VG1, ~0.45 V of its 0.61-0.73 V): the kick
* holds every mirror leg at several I until then, so VG1's ~23 pF is not charged at I alone.
XMSNS S VG1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Power-down ----
* RBEN, CBEN: 10 kohm res_high_po (w 0.69, 20.7 um) and a 10 x 10 um MIM (~0.2 pF), ~3 ns. A
* logic buffer's 100 ps edges overshoot its rails by 20-40 mV through its own Cgd; the switches
* see BEN instead, whose capacitance also holds it against BIAS_OK's edges.
XRBEN BIAS_EN BEN VSS sky130_fd_pr__res_high_po w=0.69 l=20.7
XCBEN BEN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* CPIN: 4.5 x 4.5 um MIM (~45 fF) keeps the pin's load near 80 fF: a lighter BIAS_EN has faster
* edges, which the pre-driver's and the pump's enable inverters pass on as overshoot.
XCPIN BIAS_EN VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* ENB = not BEN (logic-sized inverter on VDDB).
XMENN ENB BEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMENP ENB BEN VDDB VDDB sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Mirror gate lines to VDDB (PMOS, on while BIAS_EN is low).
XMDVP VP BEN VDDB VDDB sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDVPG VPG BEN VDDB VDDB sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDVCP VCP BEN VDDB VDDB sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS gate lines to VSS. MDVCN is 0.42/1, so VCN falls over tens of ns: a fast fall drags NB2
* under VSS through MNC2's Cgs while MDVB's gate is already at VDDB.
XMDVN VN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDVCN VCN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The NMOS cascodes' sources to VSS: left floating, VN's fall would leave them ~0.2 V under VSS
* while VP sits at VDDB across MNC2. MDVB is a 0.42/1 keeper: through a stiff switch MNC2 can sink
* VP, and MP3 then holds VCN up, so a disable in mid-kick leaves the core latched on at ~1 mA.
XMDVA NA1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMDVB NB2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The PMOS mirror's drains to VDDB: with mirror and cascode both off they float, up to ~50 mV
* over VDDB after a disable.
XMDPA1 PA1 BEN VDDB VDDB sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDPB2 PB2 BEN VDDB VDDB sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDPR PR BEN VDDB VDDB sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDPB PB BEN VDDB VDDB sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDPK PK BEN VDDB VDDB sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VG1 to VSS: 3/0.15 discharges VG1's ~23 pF in tens of ns; M1 off.
XMDVG1 VG1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- VXT divider ----
* VXT at 0.35 VDDPA, after the 13th of 20 units; ~95 uA keeps its Thevenin near 4.4 kohm under
* pa_boost's VG2 leg. The foot NDIV is pa_boost's thick switch, since the opened leg reaches VBST.
XRD1 VDDPA DV1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.0
XRD2 DV1 DV2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.0
XRD3 DV2 DV3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.0
XRD4 DV3 DV4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.0
XRD5 DV4 DV5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.0
XRD6 DV5 DV6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.0
XRD7 DV6 DV7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.0
XRD8 DV7 DV8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.0
XRD9 DV8 DV9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.0
XRD10 DV9 DV10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.0
XRD11 DV10 DV11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.0
XRD12 DV11 DV12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.0
XRD13 DV12 VXT VSS sky130_fd_pr__res_high_po w=1.41 l=3.0
XRD14 VXT DV14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.0
XRD15 DV14 DV15 VSS sky130_fd_pr__res_high_po w=1.41 l=3.0
XRD16 DV15 DV16 VSS sky130_fd_pr__res_high_po w=1.41 l=3.0
XRD17 DV16 DV17 VSS sky130_fd_pr__res_high_po w=1.41 l=3.0
XRD18 DV17 DV18 VSS sky130_fd_pr__res_high_po w=1.41 l=3.0
XRD19 DV18 DV19 VSS sky130_fd_pr__res_high_po w=1.41 l=3.0
XRD20 DV19 NDIV VSS sky130_fd_pr__res_high_po w=1.41 l=3.0

.ends pa_ref_core
