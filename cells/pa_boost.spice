* pa_boost: charge pump for VBST (~2 VDDPA) and the VG2 leg that stands on pa_ref's tap VXT.
.subckt pa_boost CLK BIAS_EN REFOK VXT NDIV VG2 VBST BIAS_OK VDDPA VDDB VSS

* clock gate and enable inverse
* Every device is thick-oxide. Thin logic here saw 2.03-2.09 V at ff with the rails at 1.92 V
* (CLK and BIAS_EN overshoot VDDB, and every fast node over- and undershoots its rail by ~0.1 V).
XMGP1 CKN CLK VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGP2 CKN BIAS_EN VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGN1 CKN CLK GS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGN2 GS BIAS_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEP ENB BIAS_EN VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEN ENB BIAS_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP CKP CKN VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN CKP CKN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level shift to VDDPA
* The pump runs from VDDPA alone, so VBST does not follow VDDB; only the clock's edges cross.
* The weak pull-ups leave both plates low for a few ns at each edge, which keeps the doubler's
* reverse current small.
XMLN1 LSN CKP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN2 LSP CKN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP1 LSN LSP VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP2 LSP LSN VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase drivers
XMAP1 PA LSP VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMAN1 PA LSP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAP2 B1 PA VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=4 mult=4
XMAN2 B1 PA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=2 mult=2
XMBP1 PB LSN VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMBN1 PB LSN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP2 B2 PB VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=4 mult=4
XMBN2 B2 PB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=2 mult=2

* flying and holding caps
* 6 pF flying caps: ~3 kohm of pump output resistance at 32 MHz, VBST 2.79 V with 50 uA drawn
* beside the leg at ss_cold.
XC1 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XC2 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XCH VBST VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2 mult=2

* cross-coupled doubler
XMN1 T1 T2 VDDPA VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=4 mult=4
XMN2 T2 T1 VDDPA VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=4 mult=4
XMP1 VBST T2 T1 VBST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=3 mult=3
XMP2 VBST T1 T2 VBST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=3 mult=3

* VBST discharge, level shift on VBST
XMDN1 DG ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN2 DGB BIAS_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP1 DG DGB VBST VBST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP2 DGB DG VBST VBST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD VDDPA DG VBST VBST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* divider foot
* Gate from the VBST level shifter: ~3 V of drive keeps the foot small beside the divider's
* 19 kohm, so it does not move VXT's ratio.
* FG lags DG by ~40 ns, so the foot opens only after VBST has fallen below VG2: with the foot
* opening at once, VXT jumped to VDDPA while the leg still fed VG2, which rose by 13 mV (tt).
XRFG DG FG VSS sky130_fd_pr__res_high_po w=0.35 l=140
XCFG FG VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMFT NDIV FG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=4 mult=4

* VG2 leg
* VG2 = VXT + Vgs of a thick replica of M2, so X's top follows VDDPA and M2's threshold. RL
* (~12 kohm) sets 60-95 uA: its drop across VXT's ~4.4 kohm Thevenin is part of VG2's level,
* and the current charges VG2's ~30 pF from VSS within 2 us of a 1 us ramp at ss_cold.
XRL VBST VG2 VSS sky130_fd_pr__res_high_po w=1.41 l=55
XMREP VG2 VG2 VXT VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* VG2-good detector
* MS copies the replica's current (~1/6 at ss_cold), mirrored into ROK (~400 kohm); MKN trips at
* roughly half of it at ss_cold. A stopped clock lets VBST and the replica's current collapse,
* and a VG2 still charging shows the same low current.
XMS PS VG2 VXT VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS PS PS VBST VBST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS2 OKC PS VBST VBST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XROK OKC VSS VSS sky130_fd_pr__res_high_po w=0.35 l=440
XMKN OKB OKC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKP OKB OKC VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVP VG2OK OKB VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVN VG2OK OKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS_OK
XMOP1 OKN REFOK VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOP2 OKN VG2OK VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON1 OKN REFOK OS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON2 OS VG2OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBOP BIAS_OK OKN VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBON BIAS_OK OKN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

XW T1 T2 B1 B2 VBST VG2 VXT DG OKC OS GS VSS pa_boost_wires
.ends pa_boost
