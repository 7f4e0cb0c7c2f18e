* edge_crest: pa_top with every enable edge on the crest of VDDB's tone
.include $ROOT/cells/pa_core.spice
.include $ROOT/cells/pa_top.spice

* rails through their source impedance, the 20 mV, 20 MHz tone on VDDB
VPA pa_src 0 {vdd}
RPA pa_src vddpa 0.2
VB b_src 0 dc {vddb} sin({vddb} 0.02 20meg 0 0 0)
RB b_src vddb 0.5

* no carrier; CLK through a clkbuf_4, BIAS_OK into a buf_1's input
RS rfin 0 50
RL rfout 0 50

* enables in pa_ctrl's order, every pin edge within ~0.1 ns of a crest of the tone (12.5 ns +
* k 50 ns): BIAS_EN rises at 0.1125 us, DRV_EN at 1.3625 us, both fall at 1.6125 us, and after
* 1 us off the same again. The second fall is 30 ns before a crest, so that BIAS_OK's fall, which
* kicks pa_ref's own BIAS_OK output (REFOK) over VDDB, lands on the crest at ff_cold (28.5 ns
* after BIAS_EN there; 35.7 at ss_cold, 39.9 at tt, 48.7 at ff_hot, 52.4 at ss_hot). The sources
* lead the pins by the buffer's ~60 ps.
VBE a_bias_en 0 pwl(0 0 0.11245u 0 0.11255u {vddb} 1.61245u {vddb} 1.61255u 0
+ 2.61245u 0 2.61255u {vddb} 4.08245u {vddb} 4.08255u 0)
VDE a_drv_en 0 pwl(0 0 1.36245u 0 1.36255u {vddb} 1.61245u {vddb} 1.61255u 0
+ 3.86245u 0 3.86255u {vddb} 4.08245u {vddb} 4.08255u 0)
VCK a_clk 0 pulse(0 {vddb} 5n 100p 100p 15.525n 31.25n)

* BIAS_EN and DRV_EN each from a sky130_fd_sc_hd__buf_2 on VDDB, its devices typed in
* (A -> a: p hvt 0.64, n 0.42; a -> X: p hvt 2 x 1.0, n 2 x 0.65)
XBP1 i_bias_en a_bias_en vddb vddb sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9
XBN1 i_bias_en a_bias_en 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBP2 bias_en i_bias_en vddb vddb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XBN2 bias_en i_bias_en 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=2
XDP1 i_drv_en a_drv_en vddb vddb sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9
XDN1 i_drv_en a_drv_en 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP2 drv_en i_drv_en vddb vddb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XDN2 drv_en i_drv_en 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=2
* clkbuf_4 (A -> a: p hvt 1.0, n 0.42; a -> X: p hvt 4 x 1.0, n 4 x 0.42)
XCP1 i_clk a_clk vddb vddb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN1 i_clk a_clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCP2 clk i_clk vddb vddb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XCN2 clk i_clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
* BIAS_OK into a buf_1's input (p hvt 0.79, n 0.52)
XLP okl bias_ok vddb vddb sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 ad=0.23 as=0.23 pd=2.16 ps=2.16
XLN okl bias_ok 0 0 sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.15 as=0.15 pd=1.62 ps=1.62

XPA rfin rfout vddpa vddb 0 bias_en drv_en bias_ok clk pa_top
* every pre-driver and reference node (meas/predrv_devices.args, ref_devices.args) and the buffers
.save v(a_bias_en) v(a_drv_en) v(i_bias_en) v(i_drv_en) v(bias_en) v(drv_en) v(bias_ok) v(vddb)
+ v(xpa.dbias) v(xpa.in) v(xpa.vdr) v(xpa.drv)
+ v(xpa.xdrv.an) v(xpa.xdrv.ap) v(xpa.xdrv.benb) v(xpa.xdrv.c1) v(xpa.xdrv.c2) v(xpa.xdrv.dm)
+ v(xpa.xdrv.enb) v(xpa.xdrv.enbr) v(xpa.xdrv.enr) v(xpa.xdrv.fbd) v(xpa.xdrv.ncb) v(xpa.xdrv.pg)
+ v(xpa.xdrv.pm) v(xpa.xdrv.ref) v(xpa.xdrv.rt) v(xpa.xdrv.s1) v(xpa.xdrv.s2) v(xpa.xdrv.sa)
+ v(xpa.xdrv.sb) v(xpa.xdrv.vcb) v(xpa.xdrv.gp) v(xpa.xdrv.gn) v(xpa.xdrv.bj)
+ v(xpa.xcore.vg1) v(xpa.xcore.refok) v(xpa.xcore.xref.vp) v(xpa.xcore.xref.xb_pa1)
+ v(xpa.xcore.xref.xb_vn) v(xpa.xcore.xref.xb_vcp) v(xpa.xcore.xref.xb_na1) v(xpa.xcore.xref.xb_vcn)
+ v(xpa.xcore.xref.xb_nb2) v(xpa.xcore.xref.xb_ns) v(xpa.xcore.xref.xb_pb2) v(xpa.xcore.xref.xb_ncn)
+ v(xpa.xcore.xref.xb_nc4) v(xpa.xcore.xref.xb_ncp) v(xpa.xcore.xref.xb_pr) v(xpa.xcore.xref.xb_pb)
+ v(xpa.xcore.xref.xb_pk) v(xpa.xcore.xref.xb_vok) v(xpa.xcore.xref.xb_okb) v(xpa.xcore.xref.xb_s)
+ v(xpa.xcore.xref.xb_ks) v(xpa.xcore.xref.xb_enb) v(xpa.xcore.xref.xb_ben)
.option klu
.control
set num_threads=1
tran 5p 4.3825u 0 20p
* BIAS_OK's fall behind each fall of BIAS_EN, printed so that its place on the tone can be read:
* after the second fall it is on the crest when ok_fall2_ns is 30
let vh = 0.5 * {vddb}
meas tran t_ok1 when v(bias_ok)=vh fall=1
meas tran t_ok2 when v(bias_ok)=vh fall=2
let ok1_ns = (t_ok1 - 1.6125e-6) * 1e9
let ok2_ns = (t_ok2 - 4.0825e-6) * 1e9
echo "ok_fall1_ns = $&ok1_ns"
echo "ok_fall2_ns = $&ok2_ns"
set wr_singlescale
set wr_vecnames
set numdgt=8
wrdata edge_crest.dat v(a_bias_en) v(a_drv_en) v(i_bias_en) v(i_drv_en) v(bias_en) v(drv_en)
+ v(bias_ok) v(vddb) v(xpa.dbias) v(xpa.in) v(xpa.vdr) v(xpa.drv)
+ v(xpa.xdrv.an) v(xpa.xdrv.ap) v(xpa.xdrv.benb) v(xpa.xdrv.c1) v(xpa.xdrv.c2) v(xpa.xdrv.dm)
+ v(xpa.xdrv.enb) v(xpa.xdrv.enbr) v(xpa.xdrv.enr) v(xpa.xdrv.fbd) v(xpa.xdrv.ncb) v(xpa.xdrv.pg)
+ v(xpa.xdrv.pm) v(xpa.xdrv.ref) v(xpa.xdrv.rt) v(xpa.xdrv.s1) v(xpa.xdrv.s2) v(xpa.xdrv.sa)
+ v(xpa.xdrv.sb) v(xpa.xdrv.vcb) v(xpa.xdrv.gp) v(xpa.xdrv.gn) v(xpa.xdrv.bj)
+ v(xpa.xcore.vg1) v(xpa.xcore.refok) v(xpa.xcore.xref.vp) v(xpa.xcore.xref.xb_pa1)
+ v(xpa.xcore.xref.xb_vn) v(xpa.xcore.xref.xb_vcp) v(xpa.xcore.xref.xb_na1) v(xpa.xcore.xref.xb_vcn)
+ v(xpa.xcore.xref.xb_nb2) v(xpa.xcore.xref.xb_ns) v(xpa.xcore.xref.xb_pb2) v(xpa.xcore.xref.xb_ncn)
+ v(xpa.xcore.xref.xb_nc4) v(xpa.xcore.xref.xb_ncp) v(xpa.xcore.xref.xb_pr) v(xpa.xcore.xref.xb_pb)
+ v(xpa.xcore.xref.xb_pk) v(xpa.xcore.xref.xb_vok) v(xpa.xcore.xref.xb_okb) v(xpa.xcore.xref.xb_s)
+ v(xpa.xcore.xref.xb_ks) v(xpa.xcore.xref.xb_enb) v(xpa.xcore.xref.xb_ben)
.endc
.end
