* psrr: rejection of VDDB at VG1 and VG2, DC (1 Hz) to 20 MHz
* The reference in pa_top with its real loads (pa_pcell's gates, the pre-driver's DBIAS input,
* pa_decap), DRV_EN held low, no carrier. VDDB carries ac 1 through 0.5 ohm, VDDPA is quiet;
* BIAS_EN comes from a logic inverter on VDDB, so it carries the ripple too. rejection_db, the
* least over DC-20 MHz at either node, is meas/pameas.py's (`acreject`).
.include $ROOT/cells/pa_core.spice
.include $ROOT/cells/pa_top.spice
VSB vddb_s 0 DC {vddb} AC 1
RSB vddb_s vddb 0.5
VSPA vdd_s 0 DC {vdd}
RSPA vdd_s vdda 0.5

* BIAS_EN driver: inv_2-sized inverter on VDDB, input low
VCTL ctl 0 DC 0
XDN bias_en ctl 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76
XDP bias_en ctl vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

RDE drv_en 0 1k
RS rfin 0 50
RL rfout 0 50
* CLK at rest: .ac linearises at an operating point, where pa_boost's pump stands still
RCK clk 0 50
XPA rfin rfout vdda vddb 0 bias_en drv_en bias_ok clk pa_top
XLN okb bias_ok 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP okb bias_ok vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the loop's on state for the operating point (the start-up circuit is not run in .ac)
.nodeset v(xpa.xcore.xref.vp)={vddb-0.8}

.save v(xpa.xcore.vg1) v(xpa.xcore.vg2) v(vddb)

.control
set num_threads=1
op
let vg1_op = v(xpa.xcore.vg1)
if vg1_op < 0.3
  echo "error: the operating point is not the reference's on state (VG1 $&vg1_op V)"
  quit 1
end
ac dec 20 1 20e6
set wr_singlescale
set wr_vecnames
wrdata psrr.dat v(xpa.xcore.vg1) v(xpa.xcore.vg2) v(vddb)
.endc
.end
