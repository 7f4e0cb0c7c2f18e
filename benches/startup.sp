* startup: the reference in pa_top with its real loads; supply ramp, disable, re-enable
* pa_top runs with DRV_EN held low (pa_ctrl's state while the bias settles), so pa_ref sees
* pa_pcell's gates, the pre-driver's DBIAS input and pa_decap as they are. No carrier: RFIN
* rests on 50 ohm. Rails VDDB and VDDPA rise from 0 in 1 us through 0.5 ohm; BIAS_EN comes from a
* logic-sized CMOS inverter on VDDB whose input is held low, so BIAS_EN follows the rail; BIAS_EN
* falls at 4 us, stays low for 1 us, and rises again at 5 us; the run ends at 10 us.
* Windows judged: 0-4 us (ramp) and 5-10 us (re-enable); settle_us comes from the post script
* (meas/pameas.py settle) on startup.dat and startup_intended.txt.
* Intended state: a separate .op of this same circuit with the sources at their DC values (the
* final rails, BIAS_EN high) and the reference's loop forced into its on state by .nodeset, run
* before the transient and written to startup_intended.txt, never the run's own end; the post
* script refuses it unless VG1 shows the on state.
.include $ROOT/cells/pa_core.spice
.include $ROOT/cells/pa_top.spice

* supplies through their source impedance
VSB vddb_s 0 DC {vddb} PWL(0 0 1u {vddb})
RSB vddb_s vddb 0.5
VSPA vdd_s 0 DC {vdd} PWL(0 0 1u {vdd})
RSPA vdd_s vdda 0.5

* BIAS_EN driver: inverter like a logic output (inv_2-sized) on VDDB
VCTL ctl 0 DC 0 PWL(0 0 4u 0 4.001u {vddb} 5u {vddb} 5.001u 0)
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

* the loop's on state, for the intended-state .op only (the transient starts from all-zero rails)
.nodeset v(xpa.xcore.xref.vp)={vddb-0.8}

.save v(xpa.xcore.vg1) v(xpa.xcore.vg2)

.control
set num_threads=1
* intended state: the on state at the final rails
op
let vg1_int = v(xpa.xcore.vg1)
let vg2_int = v(xpa.xcore.vg2)
echo "v(xpa.xcore.vg1) = $&vg1_int" > startup_intended.txt
echo "v(xpa.xcore.vg2) = $&vg2_int" >> startup_intended.txt
* ramp, disable, re-enable
tran 1n 10u 0 2n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(xpa.xcore.vg1) v(xpa.xcore.vg2)
.endc
.end
