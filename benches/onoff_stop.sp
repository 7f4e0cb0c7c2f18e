* onoff_stop: pa_top with pa_ctrl, CLK halted while EN is high, then EN low for 2 us
*
* As onoff up to its on-window (carrier, rail tone, pa_ctrl through d_cosim, steps of at most
* 10 ps): RST_N released at 0.1 us, EN high at 1.0 us, DRV_EN near 2.44 us, on-window
* 2.80-2.90 us. CLK then stops low after its 93rd period (2.896 us) with EN still high: pa_ctrl
* cannot act, the pump stops, and VG2 must droop, never above its on level, until pa_boost's
* VG2-good detector drops BIAS_OK and with it READY. EN falls at 3.6 us with the clock still
* stopped (pa_ctrl clears BIAS_EN and DRV_EN with no edge) and stays low for 2 us, over which
* VBST is discharged and VG2 comes down to VDDPA. The EN-low windows 0.8-0.9 us and 5.4-5.5 us
* hold the off isolation. Every peak is over the whole run.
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
VCK ck_src 0 pulse(0 {vddb} 5n 200p 200p 15.425n 31.25n 93)
RCK ck_src clk 50
VRST rst_src 0 pwl(0 0 100n 0 100.2n {vddb})
RRST rst_src rst_n 1k
VEN en_src 0 pwl(0 0 1u 0 1.0002u {vddb} 3.6u {vddb} 3.6002u 0)
REN en_src en 1k
XCTL en clk rst_n bias_ok bias_en drv_en ready vddb 0 pa_ctrl_io
XPA rfin rfout vddpa vddb 0 bias_en drv_en bias_ok clk pa_top
RL rfout 0 50
.save v(rfout) v(xpa.xcore.xpc.x) v(xpa.xcore.xpc.g1) v(xpa.d) v(xpa.xcore.vg2) v(xpa.xcore.vbst)
+ v(xpa.drv) v(xpa.xload.t) v(xpa.xload.m3) v(xpa.xload.n) v(xpa.xload.p) v(ready)
+ v(bias_en) v(drv_en) v(bias_ok) v(vddb) v(vddpa) i(VPA) i(VB)
+ v(clk) v(xpa.xcore.ndiv) v(xpa.xcore.refok) v(xpa.xcore.vxt)
+ v(xpa.xcore.xbst.b1) v(xpa.xcore.xbst.b2) v(xpa.xcore.xbst.ckn) v(xpa.xcore.xbst.ckp) v(xpa.xcore.xbst.dg)
+ v(xpa.xcore.xbst.dgb) v(xpa.xcore.xbst.enb) v(xpa.xcore.xbst.fg) v(xpa.xcore.xbst.gs) v(xpa.xcore.xbst.lsn)
+ v(xpa.xcore.xbst.lsp) v(xpa.xcore.xbst.okb) v(xpa.xcore.xbst.okc) v(xpa.xcore.xbst.okn) v(xpa.xcore.xbst.os)
+ v(xpa.xcore.xbst.pa) v(xpa.xcore.xbst.pb) v(xpa.xcore.xbst.ps) v(xpa.xcore.xbst.t1) v(xpa.xcore.xbst.t2)
+ v(xpa.xcore.xbst.vg2ok)
.option klu
.control
set num_threads=1
tran 5p 5.6u 0 10p
let ipa = -i(VPA)
let ib = -i(VB)
set wr_singlescale
set wr_vecnames
set numdgt=8
wrdata onoff_stop.dat v(rfout) v(xpa.xcore.xpc.x) v(xpa.xcore.xpc.g1) v(xpa.d) v(xpa.xcore.vg2)
+ v(xpa.xcore.vbst) v(xpa.drv) v(xpa.xload.t) v(xpa.xload.m3) v(xpa.xload.n)
+ v(xpa.xload.p) v(ready) v(bias_en) v(drv_en) v(bias_ok) v(vddb) v(vddpa) ipa ib
+ v(clk) v(xpa.xcore.ndiv) v(xpa.xcore.refok) v(xpa.xcore.vxt)
+ v(xpa.xcore.xbst.b1) v(xpa.xcore.xbst.b2) v(xpa.xcore.xbst.ckn) v(xpa.xcore.xbst.ckp) v(xpa.xcore.xbst.dg)
+ v(xpa.xcore.xbst.dgb) v(xpa.xcore.xbst.enb) v(xpa.xcore.xbst.fg) v(xpa.xcore.xbst.gs) v(xpa.xcore.xbst.lsn)
+ v(xpa.xcore.xbst.lsp) v(xpa.xcore.xbst.okb) v(xpa.xcore.xbst.okc) v(xpa.xcore.xbst.okn) v(xpa.xcore.xbst.os)
+ v(xpa.xcore.xbst.pa) v(xpa.xcore.xbst.pb) v(xpa.xcore.xbst.ps) v(xpa.xcore.xbst.t1) v(xpa.xcore.xbst.t2)
+ v(xpa.xcore.xbst.vg2ok)
.endc
.end
