* boost: pa_boost in pa_top with its real loads; supply ramp, disable, re-enable, stopped clock, VDDPA ramp
* pa_top runs with DRV_EN held low and no carrier (RFIN rests on 50 ohm), so the pump sees
* pa_pcell's M2 gate, pa_decap's VG2 MIM and the reference's VXT divider as they are. Rails rise
* from 0 in 1 us through 0.5 ohm with BIAS_EN following VDDB (a logic-sized inverter whose input
* is held low). CLK is 32 MHz from 50 ohm with 200 ps edges.
* Timeline: BIAS_EN falls at 5 us and rises again at 7 us; CLK stops (low) from 10 to 13 us with
* BIAS_EN high; VDDPA ramps down to 0 from 15 to 16 us and up again from 17 to 18 us, with VDDB,
* BIAS_EN and CLK running; the run ends at 20 us.
* A pump has no pumped operating point, so VG2's settled level is the run's own mean over
* 4.5-5 us, written to boost_intended.txt; post reads settling against it (meas/pameas.py settle)
* and the levels and device peaks from boost.dat.
.include $ROOT/cells/pa_core.spice
.include $ROOT/cells/pa_top.spice

* supplies through their source impedance
VSB vddb_s 0 DC 0 PWL(0 0 1u {vddb})
RSB vddb_s vddb 0.5
VSPA vdd_s 0 DC 0 PWL(0 0 1u {vdd} 15u {vdd} 16u 0 17u 0 18u {vdd})
RSPA vdd_s vddpa 0.5

* BIAS_EN driver: inverter like a logic output (inv_2-sized) on VDDB
VCTL ctl 0 DC 0 PWL(0 0 5u 0 5.001u {vddb} 7u {vddb} 7.001u 0)
XDN bias_en ctl 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76
XDP bias_en ctl vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* CLK, stopped low from 10 to 13 us (both instants fall in its low half, so no short pulse)
VCK ck_src 0 pulse(0 {vddb} 5n 200p 200p 15.425n 31.25n)
BCK ck_gated 0 V=v(ck_src)*(1-u(time-10u)*u(13u-time))
RCK ck_gated clk 50

* DRV_EN low through 1 kohm; RFIN on 50 ohm, RFOUT into 50 ohm
RDE drv_en 0 1k
RS rfin 0 50
RL rfout 0 50
XPA rfin rfout vddpa vddb 0 bias_en drv_en bias_ok clk pa_top

* BIAS_OK into a CMOS logic input
XLN okb bias_ok 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP okb bias_ok vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(xpa.xcore.vg2) v(xpa.xcore.vbst) v(xpa.xcore.vxt) v(xpa.xcore.ndiv) v(xpa.xcore.refok)
+ v(bias_ok) v(bias_en) v(clk) v(vddpa) v(vddb) i(VSPA) i(VSB)
+ v(xpa.xcore.xbst.ckn) v(xpa.xcore.xbst.ckp) v(xpa.xcore.xbst.gs) v(xpa.xcore.xbst.enb)
+ v(xpa.xcore.xbst.lsn) v(xpa.xcore.xbst.lsp) v(xpa.xcore.xbst.pa) v(xpa.xcore.xbst.pb)
+ v(xpa.xcore.xbst.b1) v(xpa.xcore.xbst.b2) v(xpa.xcore.xbst.t1) v(xpa.xcore.xbst.t2)
+ v(xpa.xcore.xbst.dg) v(xpa.xcore.xbst.dgb) v(xpa.xcore.xbst.fg) v(xpa.xcore.xbst.ps)
+ v(xpa.xcore.xbst.okc) v(xpa.xcore.xbst.okb) v(xpa.xcore.xbst.vg2ok) v(xpa.xcore.xbst.okn)
+ v(xpa.xcore.xbst.os)
.option klu
.control
set num_threads=1
tran 0.2n 20u 0 1n
* VG2's settled level, and its ripple over the same window, printed for the record
meas tran vg2_set avg v(xpa.xcore.vg2) from=4.5u to=5u
meas tran vg2_pp pp v(xpa.xcore.vg2) from=4.5u to=5u
meas tran vbst_pp pp v(xpa.xcore.vbst) from=4.5u to=5u
let vg2_pp_mv = vg2_pp * 1e3
let vbst_pp_mv = vbst_pp * 1e3
echo "vg2_ripple_mv = $&vg2_pp_mv"
echo "vbst_ripple_mv = $&vbst_pp_mv"
echo "v(xpa.xcore.vg2) = $&vg2_set" > boost_intended.txt
let ipa = -i(VSPA)
let ib = -i(VSB)
set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata boost.dat v(xpa.xcore.vg2) v(xpa.xcore.vbst) v(xpa.xcore.vxt) v(xpa.xcore.ndiv)
+ v(xpa.xcore.refok) v(bias_ok) v(bias_en) v(clk) v(vddpa) v(vddb) ipa ib
+ v(xpa.xcore.xbst.ckn) v(xpa.xcore.xbst.ckp) v(xpa.xcore.xbst.gs) v(xpa.xcore.xbst.enb)
+ v(xpa.xcore.xbst.lsn) v(xpa.xcore.xbst.lsp) v(xpa.xcore.xbst.pa) v(xpa.xcore.xbst.pb)
+ v(xpa.xcore.xbst.b1) v(xpa.xcore.xbst.b2) v(xpa.xcore.xbst.t1) v(xpa.xcore.xbst.t2)
+ v(xpa.xcore.xbst.dg) v(xpa.xcore.xbst.dgb) v(xpa.xcore.xbst.fg) v(xpa.xcore.xbst.ps)
+ v(xpa.xcore.xbst.okc) v(xpa.xcore.xbst.okb) v(xpa.xcore.xbst.vg2ok) v(xpa.xcore.xbst.okn)
+ v(xpa.xcore.xbst.os)
.endc
.end
