* onoff: pa_top wrapped with pa_ctrl (Icarus through d_cosim), switched by EN with the carrier
* and the rail tone present throughout
*
* Timeline: RST_N released at 0.1 us; EN rises at 1.0 us (the EN-low window 0.8-0.9 us comes
* before); pa_ctrl raises BIAS_EN after its synchroniser and the 32-cycle off time, DRV_EN 40
* cycles later (~2.44 us); the pre-driver's self-bias settles within ~250 ns of DRV_EN (the
* output was within 1.3 dB of its final power 230 ns after DRV_EN at tt), so the on-window is
* 2.80-2.90 us; EN falls at 2.95 us; the EN-low window after is 3.10-3.20 us. Steps are at most 5 ps over the whole run (so over 200 ns after every
* enable edge). Peaks are taken over the whole run: enable, run with ripple, disable.
* Carrier: as in the pa bench (0 dBm available at f0 from 50 ohm, 40 ps edges); VDDB carries a
* 20 mV, 20 MHz tone; CLK is 32 MHz with 200 ps edges from 50 ohm; EN and RST_N come through
* 1 kohm with 200 ps edges.
.include $ROOT/cells/pa_core.spice
.include $ROOT/cells/pa_top.spice
.param amp=0.505
.csparam vhalf={vddb/2}
.model pa_ctrl_vvp d_cosim simulation="ivlng" delay=500p sim_args=["$ROOT/build/rtl/pa_ctrl.vvp"]
VPA pa_src 0 {vdd}
RPA pa_src vddpa 0.2
VB b_src 0 dc {vddb} sin({vddb} 0.02 20meg 0 0 0)
RB b_src vddb 0.5
VRF rf_src 0 pulse({-amp} {amp} 0 40p 40p 168.33p 416.67p)
RS rf_src rfin 50
VCK ck_src 0 pulse(0 {vddb} 5n 200p 200p 15.425n 31.25n)
RCK ck_src clk 50
VRST rst_src 0 pwl(0 0 100n 0 100.2n {vddb})
RRST rst_src rst_n 1k
VEN en_src 0 pwl(0 0 1u 0 1.0002u {vddb} 2.95u {vddb} 2.9502u 0)
REN en_src en 1k
XCTL en clk rst_n bias_ok bias_en drv_en ready vddb 0 pa_ctrl_io
XPA rfin rfout vddpa vddb 0 bias_en drv_en bias_ok pa_top
RL rfout 0 50
.save v(rfout) v(xpa.xcore.xpc.x) v(xpa.xcore.xpc.g1) v(xpa.d) v(xpa.xcore.vg2) v(xpa.drv)
+ v(xpa.xload.t) v(xpa.xload.m3) v(xpa.xload.q) v(xpa.xload.p) v(drv_en) v(bias_en) v(ready)
+ v(xpa.in) v(xpa.xdrv.ap) v(xpa.xdrv.an) v(vddb)
.control
set num_threads=1
tran 5p 3.25u 0 5p
* thin input device M1
let m1vds = v(xpa.xcore.xpc.x)
let m1vgs = v(xpa.xcore.xpc.g1)
let m1vgd = v(xpa.xcore.xpc.g1) - v(xpa.xcore.xpc.x)
* thick cascode M2
let m2vdg = v(xpa.d) - v(xpa.xcore.vg2)
* MIMs under the drain swing (pa_load) and the coupling cap Cc (DRV to G1)
let c3a = v(xpa.xload.t) - v(xpa.xload.m3)
let c3b = v(xpa.xload.m3)
let cpt = v(xpa.xload.q)
let ccs = v(xpa.xload.p) - v(rfout)
let cco = v(rfout)
let ccc = v(xpa.drv) - v(xpa.xcore.xpc.g1)
let a_m1vds = abs(m1vds)
meas tran pk_m1vds max a_m1vds
let a_m1vgs = abs(m1vgs)
meas tran pk_m1vgs max a_m1vgs
let a_m1vgd = abs(m1vgd)
meas tran pk_m1vgd max a_m1vgd
let a_m2vdg = abs(m2vdg)
meas tran pk_m2vdg max a_m2vdg
let a_c3a = abs(c3a)
meas tran pk_c3a max a_c3a
let a_c3b = abs(c3b)
meas tran pk_c3b max a_c3b
let a_cpt = abs(cpt)
meas tran pk_cpt max a_cpt
let a_ccs = abs(ccs)
meas tran pk_ccs max a_ccs
let a_cco = abs(cco)
meas tran pk_cco max a_cco
let a_ccc = abs(ccc)
meas tran pk_ccc max a_ccc
* pre-driver: the driving pair's and stage 1's terminal pairs (the largest swings), as the
* largest |v| among them; printed (R5: no device over 1.95 V), not held by a row yet
let p1 = v(vddb) - v(xpa.drv)
let p2 = v(xpa.drv)
let p3 = v(xpa.drv) - v(xpa.xdrv.ap)
let p4 = v(xpa.drv) - v(xpa.xdrv.an)
let p5 = v(xpa.in) - v(xpa.xdrv.ap)
let p6 = v(xpa.in) - v(xpa.xdrv.an)
let p7 = v(vddb) - v(xpa.xdrv.an)
let p8 = v(xpa.xdrv.ap)
let pmax = max(abs(p1), abs(p2))
let pmax = max(pmax, abs(p3))
let pmax = max(pmax, abs(p4))
let pmax = max(pmax, abs(p5))
let pmax = max(pmax, abs(p6))
let pmax = max(pmax, abs(p7))
let pmax = max(pmax, abs(p8))
meas tran pk_predrv max pmax
meas tran t_drv_en when v(drv_en)=$&vhalf rise=1
meas tran t_ready when v(ready)=$&vhalf rise=1
let pk_list = vector(6)
let pk_list[0] = pk_c3a
let pk_list[1] = pk_c3b
let pk_list[2] = pk_cpt
let pk_list[3] = pk_ccs
let pk_list[4] = pk_cco
let pk_list[5] = pk_ccc
let pk_mim = vecmax(pk_list)
let tdrv_us = t_drv_en * 1e6
let trdy_us = t_ready * 1e6
echo "m1_vds_pk = $&pk_m1vds"
echo "m1_vgs_pk = $&pk_m1vgs"
echo "m1_vgd_pk = $&pk_m1vgd"
echo "m2_vdg_pk = $&pk_m2vdg"
echo "mim_v_pk = $&pk_mim"
echo "predrv_v_pk = $&pk_predrv"
echo "drv_en_rise_us = $&tdrv_us"
echo "ready_rise_us = $&trdy_us"
set wr_singlescale
set wr_vecnames
wrdata onoff.dat v(rfout)
.endc
.end
