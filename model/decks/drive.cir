* drive: pa_inmatch, pa_predrv, pa_pcell, pa_decap and pa_load, biased at pa_ref's values
*
* The model's block run of the drive and the power stage. The reference is replaced by what it
* delivers at this corner (VG1, VG2 and the DBIAS current, from ref.cir), so that VDDPA, VDDB
* and the bias can each be stepped alone. The carrier, the enables and the rails' source
* resistance are those of benches/pa.sp, without the rail tone. VG1 and VG2 come from bench
* sources through 100 ohm (pa_ref's own VG1 has ~2.5 kohm) so that a step settles within ~10 ns
* against pa_decap; the DC level is what the stage sees either way. Each level is held by a
* PWL whose breakpoints the runner (model/blocks.py) writes in place of {pa_pwl}, {vg1_pwl}
* and {vg2_pwl}; it also sets vddb and idbias by .param lines above this deck.
.param amp=0.5069 kedge=4.55
VPA pa_src 0 pwl({pa_pwl})
RPA pa_src vddpa 0.2
VB b_src 0 dc {vddb}
RB b_src vddb 0.5
BRF rf_src 0 V={amp}*tanh({kedge}*sin(2*pi*2.4e9*time))/tanh({kedge})
RS rf_src rf_r 50
VIN rf_r rfin 0
RBE vddb bias_en 1k
VDE de_src 0 pwl(0 0 5n 0 5.2n {vddb})
RDE de_src drv_en 1k
* the reference's outputs at this corner
VG1S g1_src 0 pwl({vg1_pwl})
RG1S g1_src vg1 100
VG2S g2_src 0 pwl({vg2_pwl})
RG2S g2_src vg2 100
IDB vddb dbias {idbias}
XIM rfin in 0 pa_inmatch
XDRV in drv drv_en bias_en dbias vdr vddb 0 pa_predrv
XPC drv vg1 vg2 d 0 pa_pcell
XDEC vg1 vg2 vdr vddb 0 pa_decap
XLOAD vddpa d rfout 0 pa_load
RL rfout 0 50
.save v(rfout) v(rf_src) v(rfin) i(VIN) i(VPA) i(VB) v(vddpa) v(vddb) v(xpc.g1) v(drv) v(vdr) v(vg1) v(vg2)
.option klu
