* predrv_push: the pre-driver on its rail pushing pa_pcell, VDDB's tone, VDR's load step
*
* Chain: 50 ohm source (0 dBm trapezoid, 2.4 GHz, 40 ps edges, as in the pa bench) -> pa_inmatch
* -> pa_predrv -> pa_pcell, whose drain is fed from VDDPA through 50 ohm. pa_ref with pa_decap
* gives DBIAS, VG1 and VG2 (pa_decap also holds VDR's MOS decap). BIAS_EN and DRV_EN are held at
* VDDB through 1 kohm. VDDB alone carries a 20 mV, 20 MHz tone; VDDPA is quiet.
* Run 1: from the operating point (the chain idle and self-biased) the carrier runs for 1 us
* (VDR is within 0.3% of its running level after ~0.8 us at ss_cold, the slowest; G1's bias
* settles in ~50 ns), then one 100 ns window (2 periods of the tone, 240 of the carrier) is written to
* predrv_push.dat for the AM/PM split of G1's fundamental, VDR's rejection of the tone, and the
* levels.
* Run 2: no carrier, DRV_EN low (the dummy load runs, as between BIAS_EN and DRV_EN); a ~1.2 kohm
* res_high_po load (~1.3 mA) is switched onto VDR at 1 us and the rail's ring-down is written to
* predrv_step.dat.
.param amp=0.505
.param rfon=1
.param rdl=1e12
.param tstep=1
.csparam tsettle=1.0e-6
VB b_src 0 dc {vddb} sin({vddb} 0.02 20meg 0 0 0)
RB b_src vddb 0.5
* VAM: the pre-driver's own VDDB current
VAM vddb vddb_pd 0
VPA pa_src 0 {vdd}
RPA pa_src vddpa 0.2
VRF rf_src 0 pulse({-amp*rfon} {amp*rfon} 0 40p 40p 168.33p 416.67p)
RS rf_src rfin 50
XIM rfin in 0 pa_inmatch
XPD in drv drv_en bias_en dbias vdr vddb_pd 0 pa_predrv
RBE vddb bias_en 1k
RDE vddb drv_en 1k
* run 2: DRV_EN pulled low (10 ohm against the 1 kohm)
RDL drv_en 0 {rdl}

* ---- the core without its load: pa_pcell, pa_ref, pa_decap; D fed through 50 ohm
XPC drv vg1 vg2 d 0 pa_pcell
XREF bias_en vg1 vg2 bias_ok dbias vddb vddpa 0 pa_ref
XDEC vg1 vg2 vdr vddb 0 pa_decap
RD vddpa d 50
* BIAS_OK's next stage: a minimum inverter
XIN1 bok_n bias_ok vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 bok_n bias_ok 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* ---- VDR load step (run 2): ~1.4 mA through a res_high_po and an nfet switch
VLS ls_src 0 pwl(0 0 {tstep} 0 {tstep+200p} {vddb})
RLS ls_src ls_g 1k
XRLS vdr ls_d 0 sky130_fd_pr__res_high_po w=2 l=6
XMLS ls_d ls_g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=2

.nodeset v(xref.vp)={vddb-0.8}
* and the regulator's on state (its operating point otherwise can land with the pass gate at VDDB)
.nodeset v(vdr)={0.875*vddb} v(xpd.pg)={vddb-1.1}
.save v(vddb) v(vdr) v(xpc.g1) v(drv) v(in) i(vam) v(xpd.pg) v(xpd.ref) v(dbias)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vdr_op = v(vdr)
let pg_op = v(xpd.pg)
let ref_op = v(xpd.ref)
let dbias_op = v(dbias)
print vdr_op pg_op ref_op dbias_op

let tend = tsettle + 100n
tran 1p $&tend $&tsettle 4p
let ipd = i(vam)
let ppd_mw = 1000*v(vddb)*ipd
wrdata predrv_push.dat v(vddb) v(vdr) v(xpc.g1) ppd_mw

alterparam rfon=0
alterparam rdl=10
alterparam tstep=1u
reset
tran 200p 4u 0 1n
wrdata predrv_step.dat v(vdr) v(vddb) v(xpd.pg)
.endc
.end
