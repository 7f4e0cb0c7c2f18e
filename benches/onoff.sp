* onoff: pa_top wrapped with pa_ctrl (Icarus through d_cosim), switched by EN with the carrier
* and the rail tone present throughout
*
* Timeline: RST_N released at 0.1 us; EN rises at 1.0 us (the EN-low window 0.8-0.9 us comes
* before); pa_ctrl raises BIAS_EN after its synchroniser and the 32-cycle off time, DRV_EN 40
* cycles later (~2.44 us); the pre-driver's self-bias settles within ~250 ns of DRV_EN (the
* output was within 1.3 dB of its final power 230 ns after DRV_EN at tt), so the on-window is
* 2.80-2.90 us; EN falls at 2.95 us; the EN-low window after is 3.10-3.20 us. Steps are at most
* 10 ps over the whole run, so over 200 ns after every enable edge too. Against 5 ps (tt VDDB 1.92
* and ss_cold VDDB 1.62) it moved the on-window's Pout by 0.005 and 0.045 dB, M1's peaks by at
* most 3 mV and M2's and the MIMs' by at most 38 mV, and it halves the run. Peaks are taken over
* the whole run: enable, run with ripple, disable. The supply currents with EN low are the means over
* the two EN-low windows (the carrier and the tone present).
* Carrier: as in the pa bench (0 dBm available at f0 from 50 ohm, 32 ps edges); VDDB carries a
* 20 mV, 20 MHz tone; CLK is 32 MHz with 200 ps edges from 50 ohm; EN and RST_N come through
* 1 kohm with 200 ps edges.
.include $ROOT/cells/pa_core.spice
.include $ROOT/cells/pa_top.spice
.param amp=0.5069 kedge=4.55
.csparam vhalf={vddb/2}
.model pa_ctrl_vvp d_cosim simulation="ivlng" delay=500p sim_args=["$ROOT/build/rtl/pa_ctrl.vvp"]
VPA pa_src 0 {vdd}
RPA pa_src vddpa 0.2
VB b_src 0 dc {vddb} sin({vddb} 0.02 20meg 0 0 0)
RB b_src vddb 0.5
BRF rf_src 0 V={amp}*tanh({kedge}*sin(2*pi*2.4e9*time))/tanh({kedge})
RS rf_src rfin 50
VCK ck_src 0 pulse(0 {vddb} 5n 200p 200p 15.425n 31.25n)
RCK ck_src clk 50
VRST rst_src 0 pwl(0 0 100n 0 100.2n {vddb})
RRST rst_src rst_n 1k
VEN en_src 0 pwl(0 0 1u 0 1.0002u {vddb} 2.95u {vddb} 2.9502u 0)
REN en_src en 1k
XCTL en clk rst_n bias_ok bias_en drv_en ready vddb 0 pa_ctrl_io
XPA rfin rfout vddpa vddb 0 bias_en drv_en bias_ok clk pa_top
RL rfout 0 50
* the core's and the load's stressed nodes, every pre-driver, pump and reference node (device peaks)
.save v(rfout) v(xpa.xcore.xpc.x) v(xpa.xcore.xpc.g1) v(xpa.d) v(xpa.xcore.vg2) v(xpa.drv)
+ v(xpa.xload.t) v(xpa.xload.m3) v(xpa.xload.n) v(xpa.xload.p) v(ready) v(bias_en) v(drv_en)
+ v(vddb) v(xpa.dbias) v(xpa.in) v(xpa.vdr) v(xpa.xdrv.an) v(xpa.xdrv.ap) v(xpa.xdrv.benb)
+ v(xpa.xdrv.c1) v(xpa.xdrv.c2) v(xpa.xdrv.dm) v(xpa.xdrv.enb) v(xpa.xdrv.enbr) v(xpa.xdrv.enr)
+ v(xpa.xdrv.fbd) v(xpa.xdrv.ncb) v(xpa.xdrv.pg) v(xpa.xdrv.pm) v(xpa.xdrv.ref) v(xpa.xdrv.rt)
+ v(xpa.xdrv.s1) v(xpa.xdrv.s2) v(xpa.xdrv.sa) v(xpa.xdrv.sb) v(xpa.xdrv.vcb) v(xpa.xdrv.gp) v(xpa.xdrv.gn) v(xpa.xdrv.bj)
+ i(VPA) i(VB)
+ v(clk) v(bias_ok) v(vddpa) v(xpa.xcore.ndiv) v(xpa.xcore.refok) v(xpa.xcore.vbst) v(xpa.xcore.vxt)
+ v(xpa.xcore.xbst.b1) v(xpa.xcore.xbst.b2) v(xpa.xcore.xbst.ckn) v(xpa.xcore.xbst.ckp) v(xpa.xcore.xbst.dg)
+ v(xpa.xcore.xbst.dgb) v(xpa.xcore.xbst.enb) v(xpa.xcore.xbst.fg) v(xpa.xcore.xbst.gs) v(xpa.xcore.xbst.lsn)
+ v(xpa.xcore.xbst.lsp) v(xpa.xcore.xbst.okb) v(xpa.xcore.xbst.okc) v(xpa.xcore.xbst.okn) v(xpa.xcore.xbst.os)
+ v(xpa.xcore.xbst.pa) v(xpa.xcore.xbst.pb) v(xpa.xcore.xbst.ps) v(xpa.xcore.xbst.t1) v(xpa.xcore.xbst.t2)
+ v(xpa.xcore.xbst.vg2ok)
+ v(xpa.xcore.vg1) v(xpa.xcore.xref.vp) v(xpa.xcore.xref.xb_pa1) v(xpa.xcore.xref.xb_vn)
+ v(xpa.xcore.xref.xb_vcp) v(xpa.xcore.xref.xb_na1) v(xpa.xcore.xref.xb_vcn) v(xpa.xcore.xref.xb_nb2)
+ v(xpa.xcore.xref.xb_ns) v(xpa.xcore.xref.xb_pb2) v(xpa.xcore.xref.xb_ncn)
+ v(xpa.xcore.xref.xb_nc4) v(xpa.xcore.xref.xb_ncp) v(xpa.xcore.xref.xb_pr) v(xpa.xcore.xref.xb_pb)
+ v(xpa.xcore.xref.xb_pk) v(xpa.xcore.xref.xb_vok) v(xpa.xcore.xref.xb_okb) v(xpa.xcore.xref.xb_s)
+ v(xpa.xcore.xref.xb_ks) v(xpa.xcore.xref.xb_enb) v(xpa.xcore.xref.xb_ben)
.option klu
.control
set num_threads=1
tran 5p 3.25u 0 10p
* the enable's timing, printed for the record
meas tran t_drv_en when v(drv_en)=$&vhalf rise=1
meas tran t_ready when v(ready)=$&vhalf rise=1
let tdrv_us = t_drv_en * 1e6
let trdy_us = t_ready * 1e6
echo "drv_en_rise_us = $&tdrv_us"
echo "ready_rise_us = $&trdy_us"
* peaks, the on-window's output and the EN-low supply currents are meas/pameas.py's (post)
let ipa = -i(VPA)
let ib = -i(VB)
set wr_singlescale
set wr_vecnames
set numdgt=8
wrdata onoff.dat v(rfout) v(xpa.xcore.xpc.x) v(xpa.xcore.xpc.g1) v(xpa.d) v(xpa.xcore.vg2) v(xpa.drv)
+ v(xpa.xload.t) v(xpa.xload.m3) v(xpa.xload.n) v(xpa.xload.p) v(bias_en) v(drv_en) v(vddb)
+ v(xpa.dbias) v(xpa.in) v(xpa.vdr) v(xpa.xdrv.an) v(xpa.xdrv.ap) v(xpa.xdrv.benb) v(xpa.xdrv.c1)
+ v(xpa.xdrv.c2) v(xpa.xdrv.dm) v(xpa.xdrv.enb) v(xpa.xdrv.enbr) v(xpa.xdrv.enr) v(xpa.xdrv.fbd)
+ v(xpa.xdrv.ncb) v(xpa.xdrv.pg) v(xpa.xdrv.pm) v(xpa.xdrv.ref) v(xpa.xdrv.rt) v(xpa.xdrv.s1)
+ v(xpa.xdrv.s2) v(xpa.xdrv.sa) v(xpa.xdrv.sb) v(xpa.xdrv.vcb) v(xpa.xdrv.gp) v(xpa.xdrv.gn) v(xpa.xdrv.bj) ipa ib
+ v(clk) v(bias_ok) v(vddpa) v(xpa.xcore.ndiv) v(xpa.xcore.refok) v(xpa.xcore.vbst) v(xpa.xcore.vxt)
+ v(xpa.xcore.xbst.b1) v(xpa.xcore.xbst.b2) v(xpa.xcore.xbst.ckn) v(xpa.xcore.xbst.ckp) v(xpa.xcore.xbst.dg)
+ v(xpa.xcore.xbst.dgb) v(xpa.xcore.xbst.enb) v(xpa.xcore.xbst.fg) v(xpa.xcore.xbst.gs) v(xpa.xcore.xbst.lsn)
+ v(xpa.xcore.xbst.lsp) v(xpa.xcore.xbst.okb) v(xpa.xcore.xbst.okc) v(xpa.xcore.xbst.okn) v(xpa.xcore.xbst.os)
+ v(xpa.xcore.xbst.pa) v(xpa.xcore.xbst.pb) v(xpa.xcore.xbst.ps) v(xpa.xcore.xbst.t1) v(xpa.xcore.xbst.t2)
+ v(xpa.xcore.xbst.vg2ok)
+ v(xpa.xcore.vg1) v(xpa.xcore.xref.vp) v(xpa.xcore.xref.xb_pa1) v(xpa.xcore.xref.xb_vn)
+ v(xpa.xcore.xref.xb_vcp) v(xpa.xcore.xref.xb_na1) v(xpa.xcore.xref.xb_vcn) v(xpa.xcore.xref.xb_nb2)
+ v(xpa.xcore.xref.xb_ns) v(xpa.xcore.xref.xb_pb2) v(xpa.xcore.xref.xb_ncn)
+ v(xpa.xcore.xref.xb_nc4) v(xpa.xcore.xref.xb_ncp) v(xpa.xcore.xref.xb_pr) v(xpa.xcore.xref.xb_pb)
+ v(xpa.xcore.xref.xb_pk) v(xpa.xcore.xref.xb_vok) v(xpa.xcore.xref.xb_okb) v(xpa.xcore.xref.xb_s)
+ v(xpa.xcore.xref.xb_ks) v(xpa.xcore.xref.xb_enb) v(xpa.xcore.xref.xb_ben)
.endc
.end
