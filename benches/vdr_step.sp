* vdr_step: the pre-driver's rail VDR idle and after a load step
*
* The chain as in the whole PA, without the carrier: 50 ohm source at rest -> pa_inmatch ->
* pa_predrv -> pa_pcell, whose drain is fed from VDDPA through 50 ohm; pa_ref with pa_decap gives
* DBIAS and VG1 (pa_decap also holds VDR's MOS decap), a bench source VG2 at its pumped level. BIAS_EN is held at VDDB through
* 1 kohm and DRV_EN pulled low, so the dummy load runs, as between BIAS_EN and DRV_EN. VDDB
* carries a 20 mV, 20 MHz tone; VDDPA is quiet. A ~1.2 kohm res_high_po load (~1.3 mA) is
* switched onto VDR at 1 us and the rail's ring-down is written to vdr_step.dat with the
* pre-driver's own VDDB power. VDR's running level, its rejection of the tone and G1's AM and PM
* against VDDB come from the pa bench, which has the same rails with the carrier and the load.
VB b_src 0 dc {vddb} sin({vddb} 0.02 20meg 0 0 0)
RB b_src vddb 0.5
* VAM: the pre-driver's own VDDB current
VAM vddb vddb_pd 0
VPA pa_src 0 {vdd}
RPA pa_src vddpa 0.2
RS rfin 0 50
XIM rfin in 0 pa_inmatch
XPD in drv drv_en bias_en dbias vdr vddb_pd 0 pa_predrv
RBE vddb bias_en 1k
RDE vddb drv_en 1k
* DRV_EN held low: 10 ohm against the 1 kohm
RDL drv_en 0 10

* core without its load
XPC drv vg1 vg2 d 0 pa_pcell
XREF bias_en vg1 vxt bias_ok dbias vddb vddpa 0 0 pa_ref
* VG2 from a bench source at pa_boost's pumped level (the pump is not in this bench)
VVG2 vg2_s 0 {0.64*vdd+1.05}
RVG2 vg2_s vg2 1k
XDEC vg1 vg2 vdr vddb 0 pa_decap
RD vddpa d 50
* BIAS_OK's next stage: a minimum inverter
XIN1 bok_n bias_ok vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 bok_n bias_ok 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* VDR load step: ~1.4 mA through a res_high_po and an nfet switch
VLS ls_src 0 pwl(0 0 1u 0 1.0002u {vddb})
RLS ls_src ls_g 1k
XRLS vdr ls_d 0 sky130_fd_pr__res_high_po w=2 l=6
XMLS ls_d ls_g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=2

.nodeset v(xref.vp)={vddb-0.8}
* and the regulator's on state (its operating point otherwise can land with the pass gate at VDDB)
.nodeset v(vdr)={0.875*vddb} v(xpd.pg)={vddb-1.1}
.save v(vddb) v(vdr) v(xpd.pg) i(vam)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 200p 4u 0 1n
let ppd_mw = 1000*v(vddb)*i(vam)
wrdata vdr_step.dat v(vdr) v(vddb) v(xpd.pg) ppd_mw
.endc
.end
