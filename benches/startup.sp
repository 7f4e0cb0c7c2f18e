* startup: the reference and pa_boost's pump in pa_top with their real loads; supply ramp, disable, re-enable
* pa_top runs with DRV_EN held low (pa_ctrl's state while the bias settles), so pa_ref and
* pa_boost see pa_pcell's gates, the pre-driver's DBIAS input and pa_decap as they are. No
* carrier: RFIN rests on 50 ohm; CLK runs at 32 MHz. Rails VDDB and VDDPA rise from 0 in 1 us
* through 0.5 ohm, from an operating point with both at 0; BIAS_EN comes from a logic-sized CMOS
* inverter on VDDB whose input is held low, so BIAS_EN follows the rail; BIAS_EN falls at 2.8 us,
* stays low for 1 us, and rises again at 3.8 us; the run ends at 6 us.
* Windows judged: 0-2.8 us (ramp) and 3.8-6 us (re-enable); settle_us comes from the post
* script (meas/pameas.py settle) on startup.dat and startup_intended.txt.
* Intended state: a transient of this same circuit (its mismatch draws too) run first, with the
* rails held at their final values from an operating point where .nodeset puts the reference's
* loop in its on state; the pump has no pumped operating point, so VG1 and VG2 are read as
* their means over 1.5-2 us of that run (16 clock periods) and written to startup_intended.txt,
* never taken from the judged run. The post script refuses it unless VG1 shows the reference on
* and VG2 the pump running.
.include $ROOT/cells/pa_core.spice
.include $ROOT/cells/pa_top.spice

* supplies through their source impedance
VSB vddb_s 0 DC {vddb} PWL(0 0 1u {vddb})
RSB vddb_s vddb 0.5
VSPA vdd_s 0 DC {vdd} PWL(0 0 1u {vdd})
RSPA vdd_s vdda 0.5

* BIAS_EN driver: inverter like a logic output (inv_2-sized) on VDDB
VCTL ctl 0 DC 0 PWL(0 0 2.8u 0 2.801u {vddb} 3.8u {vddb} 3.801u 0)
XDN bias_en ctl 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76
XDP bias_en ctl vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* DRV_EN low through 1 kohm; RFIN on 50 ohm, RFOUT into 50 ohm
RDE drv_en 0 1k
RS rfin 0 50
RL rfout 0 50
VCK ck_src 0 pulse(0 {vddb} 5n 200p 200p 15.425n 31.25n)
RCK ck_src clk 50
XPA rfin rfout vdda vddb 0 bias_en drv_en bias_ok clk pa_top

* BIAS_OK into a CMOS logic input
XLN okb bias_ok 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP okb bias_ok vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the loop's on state, for the intended-state run (the judged run starts from all-zero rails)
.nodeset v(xpa.xcore.xref.vp)={vddb-0.8}

.save v(xpa.xcore.vg1) v(xpa.xcore.vg2)
.option klu
.csparam vddb_c={vddb}
.csparam vdd_c={vdd}

.control
set num_threads=1
* intended state: rails held at their final values from the start
alter @vsb[pwl] = [ 0 $&vddb_c 1u $&vddb_c ]
alter @vspa[pwl] = [ 0 $&vdd_c 1u $&vdd_c ]
tran 1n 2u 0 2n
meas tran vg1_int avg v(xpa.xcore.vg1) from=1.5u to=2u
meas tran vg2_int avg v(xpa.xcore.vg2) from=1.5u to=2u
echo "v(xpa.xcore.vg1) = $&vg1_int" > startup_intended.txt
echo "v(xpa.xcore.vg2) = $&vg2_int" >> startup_intended.txt
* ramp from all-zero rails, disable, re-enable
alter @vsb[dc] = 0
alter @vspa[dc] = 0
alter @vsb[pwl] = [ 0 0 1u $&vddb_c ]
alter @vspa[pwl] = [ 0 0 1u $&vdd_c ]
tran 1n 6u 0 2n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(xpa.xcore.vg1) v(xpa.xcore.vg2)
.endc
.end
