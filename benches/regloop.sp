* regloop: loop gain of the pre-driver's rail regulator, with its decap, load and bias
* The loop (VDR -> sense divider RF1/RF2 -> FBD -> error amplifier -> PG -> pass device -> VDR)
* is broken inside the body of RF1, the divider's top res_high_po (a head resistor to node rb,
* then the body to FBD), as the drvloop bench breaks its own loop. Nothing is cut: 1 A AC is
* injected at rb and at FBD in two runs, which gives the 2x2 impedance matrix of the whole
* circuit at (rb, FBD); meas/pameas.py (`loop --inject --pm`) removes the known body conductance
* and solves Middlebrook's ratios for T (closed loop 1/(1+T), T > 0 at DC): pm_deg, the least
* phase margin over every unity crossing of |T|, and ncross.
* DRV_EN is low, so VDR carries the dummy load (the chain's running current), as from BIAS_EN
* until DRV_EN; a load step's ring-down is vdr_step's. DBIAS comes from
* pa_ref with pa_decap (which also holds VDR's MOS decap); pa_pcell loads DRV, its VG2 from a bench
* source at pa_boost's pumped level.
VB vddb 0 dc {vddb}
VPA vddpa 0 dc {vdd}
RBE vddb bias_en 1k
RDE drv_en 0 1k
VRF rfin 0 dc 0
XIM rfin in 0 pa_inmatch
XPD in drv drv_en bias_en dbias vdr vddb 0 pa_predrv
XPC drv vg1 vg2 d 0 pa_pcell
XREF bias_en vg1 vxt bias_ok dbias vddb vddpa 0 0 pa_ref
* VG2 from a bench source at pa_boost's pumped level (the pump is not in this bench)
VVG2 vg2_s 0 {0.64*vdd+1.05}
RVG2 vg2_s vg2 1k
XDEC vg1 vg2 vdr vddb 0 pa_decap
RD vddpa d 50
XIN1 bok_n bias_ok vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 bok_n bias_ok 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
* test currents: at RF1's inner node rb and at FBD
I1 0 xpd.xrf1.rb dc 0 ac 1
I2 0 xpd.fbd dc 0 ac 0

.nodeset v(xref.vp)={vddb-0.8}
.control
set num_threads=1
save v(xpd.fbd) v(xpd.xrf1.rb) v(vdr) v(xpd.pg)
op
let vdr_idle_v = v(vdr)
let pg_v = v(xpd.pg)
let rbody = @r.xpd.xrf1.rbody[resistance]
print vdr_idle_v pg_v
if vdr_idle_v < 1.0
  echo "error: the regulator is not in its on state at the operating point (VDR $&vdr_idle_v V)"
  quit 1
end
ac dec 40 1 10e9
alter @i1[acmag] = 0
alter @i2[acmag] = 1
ac dec 40 1 10e9
setplot ac1
* zij: voltage at port i (1 = rb, 2 = FBD) with 1 A at port j
let z11 = ac1.v(xpd.xrf1.rb)
let z21 = ac1.v(xpd.fbd)
let z12 = ac2.v(xpd.xrf1.rb)
let z22 = ac2.v(xpd.fbd)
let rbody = 0*mag(z11) + op1.rbody
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata regloop.dat z11 z21 z12 z22 rbody
.endc
.end
