* pa_boost: charge pump for VBST (~2 VDDPA) and the VG2 leg that stands on pa_ref's tap VXT.
.subckt pa_boost CLK BIAS_EN REFOK VXT NDIV VG2 VBST BIAS_OK VDDPA VDDB VSS

* clock gate and enable inverse
* CLK and BIAS_EN come from logic outputs that overshoot VDDB, so the gates that take them are
* thick-oxide.
XMGP1 CKN CLK VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGP2 CKN BIAS_EN VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGN1 CKN CLK GS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGN2 GS BIAS_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEP ENB BIAS_EN VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEN ENB BIAS_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP CKP CKN VDDB VDDB sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN CKP CKN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level shift to VDDPA
* The pump runs from VDDPA alone, so VBST does not follow VDDB; only the clock's edges cross.
XMLN1 LSN CKP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLN2 LSP CKN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLP1 LSN LSP VDDPA VDDPA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLP2 LSP LSN VDDPA VDDPA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* phase drivers
XMAP1 PA LSP VDDPA VDDPA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAN1 PA LSP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP2 B1 PA VDDPA VDDPA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMAN2 B1 PA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMBP1 PB LSN VDDPA VDDPA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN1 PB LSN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP2 B2 PB VDDPA VDDPA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMBN2 B2 PB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* flying and holding caps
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
* FG lags DG by ~40 ns, so the foot opens only after VBST has fallen below VG2: with the foot
* opening at once, VXT jumped to VDDPA while the leg still fed VG2, which rose by 13 mV (tt).
XRFG DG FG VSS sky130_fd_pr__res_high_po w=0.35 l=140
XCFG FG VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMFT NDIV FG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=4 mult=4

* VG2 leg
XRL VBST VG2 VSS sky130_fd_pr__res_high_po w=1.41 l=55
XMREP VG2 VG2 VXT VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* VG2-good detector
XMS PS VG2 VXT VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS PS PS VBST VBST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS2 OKC PS VBST VBST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XROK OKC VSS VSS sky130_fd_pr__res_high_po w=0.35 l=440
XMKN OKB OKC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKP OKB OKC VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVP VG2OK OKB VDDB VDDB sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVN VG2OK OKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS_OK
XMOP1 OKN REFOK VDDB VDDB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOP2 OKN VG2OK VDDB VDDB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMON1 OKN REFOK OS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMON2 OS VG2OK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBOP BIAS_OK OKN VDDB VDDB sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBON BIAS_OK OKN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XW T1 T2 B1 B2 VBST VG2 VXT DG OKC OS GS VSS pa_boost_wires
.ends pa_boost
