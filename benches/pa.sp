* pa: the whole PA (pa_top) from its settled bias, carrier and rail tone present
*
* BIAS_EN is held at VDDB through 1 kohm, and DRV_EN rises through 1 kohm at 5 ns, as pa_ctrl
* raises it once the bias has settled (no logic acts in this run); CLK, pa_ctrl's 32 MHz, runs
* pa_boost's pump from 50 ohm with 200 ps edges. The operating point is the
* state just before, with the pre-driver's dummy load holding its rail VDR at the running
* current, and the chain takes over from it. Held high from the start, the chain would begin
* from its DC state, whose current differs from the running one, and VDR would still be slewing
* back through the window. The carrier is a 2.4 GHz square wave with rounded 32 ps (10-90%)
* edges, A tanh(k sin(w0 t)) / tanh(k) with k = 4.55, from a 50 ohm source whose available power
* at f0 is 0 dBm: its EMF fundamental is 1.247 A = 0.632 V, so A = 0.5069 V. It has the edges of
* a 40 ps linear trapezoid without its corners, which as breakpoints forced short steps four
* times a period (10% fewer steps, though no shorter a run: doc/notes/ci-time.md). VDDB carries
* a 20 mV, 20 MHz tone. Rails through 0.2 ohm (VDDPA) and 0.5 ohm (VDDB) of source resistance.
* The run settles for 350 ns (over 5 tau of G1's bias, 10 ns, of the pre-driver's self-bias,
* ~55 ns, and of the feed's L/R; VDR settles by ~250 ns at ss_cold), then one 250 ns window
* (600 periods of the carrier, 5 of the tone and 8 of the clock, so that the clock's spur reads
* apart from the tone's sidebands) is written for meas/pameas.py (post).
* Steps of at most 8 ps: against 4 ps at ss_hot, VDDB 1.62 Pout moved by 0.001 dB, PAE by
* -0.15 points and the sideband and spur by under 0.2 dB, at 55% of the run's time.
* .nodeset guides the reference's self-biased loop into its on state, so that the operating
* point never rests on the beta multiplier's zero-current state; .ic starts VBST and VG2 near
* their pumped level, since a pump has no pumped operating point. The startup and onoff benches
* show the reference and the pump starting from power-down.
.include $ROOT/cells/pa_core.spice
.include $ROOT/cells/pa_top.spice
.param amp=0.5069 kedge=4.55
VPA pa_src 0 {vdd}
RPA pa_src vddpa 0.2
VB b_src 0 dc {vddb} sin({vddb} 0.02 20meg 0 0 0)
RB b_src vddb 0.5
BRF rf_src 0 V={amp}*tanh({kedge}*sin(2*pi*2.4e9*time))/tanh({kedge})
RS rf_src rf_r 50
VIN rf_r rfin 0
RBE vddb bias_en 1k
VDE de_src 0 pwl(0 0 5n 0 5.2n {vddb})
RDE de_src drv_en 1k
VCK ck_src 0 pulse(0 {vddb} 5n 200p 200p 15.425n 31.25n)
RCK ck_src clk 50
XPA rfin rfout vddpa vddb 0 bias_en drv_en bias_ok clk pa_top
RL rfout 0 50
* BIAS_OK's next stage: pa_ctrl's synchroniser input, a minimum inverter
XIN1 bok_n bias_ok vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 bok_n bias_ok 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.nodeset v(xpa.xcore.xref.vp)={vddb-0.8}
.ic v(xpa.xcore.vbst)={1.5*vdd+0.49} v(xpa.xcore.vg2)={0.64*vdd+1.05}
.save v(rfout) v(rfin) i(VIN) i(VPA) i(VB) v(vddpa) v(vddb) v(xpa.d) v(xpa.xcore.xpc.g1)
+ v(xpa.xcore.xpc.x) i(l.xpa.xload.xlx.l1) i(l.xpa.xload.xl3.l1) v(xpa.vdr) v(xpa.xcore.vg2)
+ v(xpa.xcore.vbst) v(xpa.xload.p) v(xpa.xload.t) v(xpa.xload.n) v(xpa.xload.xlx.n) v(xpa.xload.xl3.n)
+ v(xpa.xload.xl1.n) v(xpa.xload.xl2.n) i(l.xpa.xload.xl1.l1) i(l.xpa.xload.xl2.l1) v(xpa.xim.xls.n)
+ v(xpa.in) i(l.xpa.xim.xls.l1)
.option klu
.control
set num_threads=1
tran 1p 600n 0 8p
let ipa = -i(VPA)
let ib = -i(VB)
let iin = i(VIN)
meas tran vd_pk max v(xpa.d) from=350n to=600n
meas tran vd_avg avg v(xpa.d) from=350n to=600n
meas tran vpa_avg avg v(vddpa) from=350n to=600n
if (vd_pk > 0) & (vpa_avg > 0)
  let drop = vpa_avg - vd_avg
  echo "vd_pk_v = $&vd_pk"
  echo "load_dc_drop_v = $&drop"
else
  echo "pa: a measure failed"
end
set wr_singlescale
set wr_vecnames
* the load's two branches at D: LX towards P and L3 into the 3f0 trap (current from D); the
* feed's coils L1 and L2 and the input match's LS, for each coil's loss in its series R
let ilx = i(l.xpa.xload.xlx.l1)
let il3 = i(l.xpa.xload.xl3.l1)
let il1 = i(l.xpa.xload.xl1.l1)
let il2 = i(l.xpa.xload.xl2.l1)
let ils = i(l.xpa.xim.xls.l1)
wrdata pa.dat v(rfout) v(rfin) iin v(vddpa) ipa v(vddb) ib v(xpa.d) v(xpa.xcore.xpc.g1)
+ v(xpa.xcore.xpc.x) ilx il3 v(xpa.vdr) v(xpa.xcore.vg2) v(xpa.xcore.vbst) v(xpa.xload.p)
+ v(xpa.xload.t) v(xpa.xload.n) v(xpa.xload.xlx.n) v(xpa.xload.xl3.n) v(xpa.xload.xl1.n)
+ v(xpa.xload.xl2.n) il1 il2 v(xpa.xim.xls.n) v(xpa.in) ils
.endc
.end
