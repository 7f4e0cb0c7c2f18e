* bias_pulse: pa_top with BIAS_EN high for 100 ns, then low
.include $ROOT/cells/pa_core.spice
.include $ROOT/cells/pa_top.spice

* rails through their source impedance, the 20 mV, 20 MHz tone on VDDB
VPA pa_src 0 {vdd}
RPA pa_src vddpa 0.2
VB b_src 0 dc {vddb} sin({vddb} 0.02 20meg 0 0 0)
RB b_src vddb 0.5

* no carrier: RFIN on 50 ohm, RFOUT into 50 ohm; CLK 32 MHz from 50 ohm
RS rfin 0 50
RL rfout 0 50
VCK ck_src 0 pulse(0 {vddb} 5n 200p 200p 15.425n 31.25n)
RCK ck_src clk 50

* BIAS_EN from a buf_2-sized buffer on VDDB, high from 0.10 to 0.20 us: pa_ctrl clears BIAS_EN
* as soon as EN falls, so an EN pulse of under ~200 ns leaves this, and the pre-driver's
* regulator has not started when it falls
VBE b_bias_en 0 pwl(0 0 0.1u 0 0.1002u {vddb} 0.2u {vddb} 0.2002u 0)
XMN1B i_bias_en b_bias_en 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP1B i_bias_en b_bias_en vddb vddb sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2B bias_en i_bias_en 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMP2B bias_en i_bias_en vddb vddb sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* DRV_EN's buffer with its input held low
XMN1D i_drv_en 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP1D i_drv_en 0 vddb vddb sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2D drv_en i_drv_en 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMP2D drv_en i_drv_en vddb vddb sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* BIAS_OK into a minimum logic input
XLN okl bias_ok 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP okl bias_ok vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA rfin rfout vddpa vddb 0 bias_en drv_en bias_ok clk pa_top
* every pre-driver and reference node (device peaks, meas/predrv_devices.args, ref_devices.args)
.save v(bias_en) v(drv_en) v(vddb) v(xpa.dbias) v(xpa.in) v(xpa.vdr) v(xpa.drv)
+ v(xpa.xdrv.an) v(xpa.xdrv.ap) v(xpa.xdrv.benb) v(xpa.xdrv.c1) v(xpa.xdrv.c2) v(xpa.xdrv.dm)
+ v(xpa.xdrv.enb) v(xpa.xdrv.enbr) v(xpa.xdrv.enr) v(xpa.xdrv.fbd) v(xpa.xdrv.ncb) v(xpa.xdrv.pg)
+ v(xpa.xdrv.pm) v(xpa.xdrv.ref) v(xpa.xdrv.rt) v(xpa.xdrv.s1) v(xpa.xdrv.s2) v(xpa.xdrv.sa)
+ v(xpa.xdrv.sb) v(xpa.xdrv.vcb) v(xpa.xdrv.gp) v(xpa.xdrv.gn) v(xpa.xdrv.bj)
+ v(xpa.xcore.vg1) v(xpa.xcore.refok) v(xpa.xcore.xref.vp) v(xpa.xcore.xref.xb_pa1)
+ v(xpa.xcore.xref.xb_vn) v(xpa.xcore.xref.xb_vcp) v(xpa.xcore.xref.xb_na1) v(xpa.xcore.xref.xb_vcn)
+ v(xpa.xcore.xref.xb_nb2) v(xpa.xcore.xref.xb_ns) v(xpa.xcore.xref.xb_pb2) v(xpa.xcore.xref.xb_ncn)
+ v(xpa.xcore.xref.xb_nc4) v(xpa.xcore.xref.xb_ncp) v(xpa.xcore.xref.xb_pr) v(xpa.xcore.xref.xb_pb)
+ v(xpa.xcore.xref.xb_pk) v(xpa.xcore.xref.xb_vok) v(xpa.xcore.xref.xb_okb) v(xpa.xcore.xref.xb_s)
+ v(xpa.xcore.xref.xb_ks) v(xpa.xcore.xref.xb_enb) v(xpa.xcore.xref.xb_ben) i(VB)
.option klu
.control
set num_threads=1
* to 0.8 us, 0.6 us into the off time; the post step takes the peaks over the whole run
tran 5p 0.8u 0 20p
* VDDB's current in uA, for the EN-low means before the pulse and late in the off time
let ib_ua = -i(VB) * 1e6
set wr_singlescale
set wr_vecnames
set numdgt=8
wrdata bias_pulse.dat v(bias_en) v(drv_en) v(vddb) v(xpa.dbias) v(xpa.in) v(xpa.vdr) v(xpa.drv)
+ v(xpa.xdrv.an) v(xpa.xdrv.ap) v(xpa.xdrv.benb) v(xpa.xdrv.c1) v(xpa.xdrv.c2) v(xpa.xdrv.dm)
+ v(xpa.xdrv.enb) v(xpa.xdrv.enbr) v(xpa.xdrv.enr) v(xpa.xdrv.fbd) v(xpa.xdrv.ncb) v(xpa.xdrv.pg)
+ v(xpa.xdrv.pm) v(xpa.xdrv.ref) v(xpa.xdrv.rt) v(xpa.xdrv.s1) v(xpa.xdrv.s2) v(xpa.xdrv.sa)
+ v(xpa.xdrv.sb) v(xpa.xdrv.vcb) v(xpa.xdrv.gp) v(xpa.xdrv.gn) v(xpa.xdrv.bj)
+ v(xpa.xcore.vg1) v(xpa.xcore.refok) v(xpa.xcore.xref.vp) v(xpa.xcore.xref.xb_pa1)
+ v(xpa.xcore.xref.xb_vn) v(xpa.xcore.xref.xb_vcp) v(xpa.xcore.xref.xb_na1) v(xpa.xcore.xref.xb_vcn)
+ v(xpa.xcore.xref.xb_nb2) v(xpa.xcore.xref.xb_ns) v(xpa.xcore.xref.xb_pb2) v(xpa.xcore.xref.xb_ncn)
+ v(xpa.xcore.xref.xb_nc4) v(xpa.xcore.xref.xb_ncp) v(xpa.xcore.xref.xb_pr) v(xpa.xcore.xref.xb_pb)
+ v(xpa.xcore.xref.xb_pk) v(xpa.xcore.xref.xb_vok) v(xpa.xcore.xref.xb_okb) v(xpa.xcore.xref.xb_s)
+ v(xpa.xcore.xref.xb_ks) v(xpa.xcore.xref.xb_enb) v(xpa.xcore.xref.xb_ben) ib_ua
.endc
.end
