* regloop: loop gain of the pre-driver's regulator, loop broken at the error amplifier's sense input
* pa_predrv_core is pa_predrv with the sense input VSNS brought out; here a 1 GH coil joins it to
* VDR (closed at DC: the operating point is the regulator's own) and a 1 F capacitor injects ac 1
* at VSNS. The sense divider's ~80 kohm loads VSNS instead of VDR at AC, against the chain's and
* the dummy load's ~0.2 kohm: a small error. T = -v(vdr)/v(vsns) (closed loop 1/(1+T), T > 0 at
* DC), 1 Hz to 10 GHz. DRV_EN is low, so VDR carries the dummy load, as from BIAS_EN until DRV_EN;
* the chain's running load is shown by predrv_push's ring-down. DBIAS comes from pa_ref with its
* decap (which also holds VDR's MOS decap), VG1 and VG2 loaded by pa_pcell. The deck writes T to
* regloop.dat; the figures are meas/pameas.py's (`loop --pm`).
VB vddb 0 dc {vddb}
VPA vddpa 0 dc {vdd}
RBE vddb bias_en 1k
RDE drv_en 0 1k
VRF rfin 0 dc 0
XIM rfin in 0 pa_inmatch
XPD in drv drv_en bias_en dbias vdr vsns vddb 0 pa_predrv_core
XPC drv vg1 vg2 d 0 pa_pcell
XREF bias_en vg1 vg2 bias_ok dbias vddb vddpa 0 pa_ref
XDEC vg1 vg2 vdr vddb 0 pa_decap
RD vddpa d 50
XIN1 bok_n bias_ok vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 bok_n bias_ok 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

LBRK vdr vsns 1e9
CBRK vsns vinj 1
VINJ vinj 0 dc 0 ac 1

.nodeset v(xref.vp)={vddb-0.8} v(xref.xb.vn)=0.6 v(xref.xb.vcn)=0.9 v(xref.xb.vcp)={vddb-0.85}
.save v(vdr) v(vsns) v(dbias) v(xpd.pg)
.control
set num_threads=1
op
let vdr_idle_v = v(vdr)
let pg_v = v(xpd.pg)
print vdr_idle_v pg_v
if vdr_idle_v < 1.0
  echo "error: the regulator is not in its on state at the operating point (VDR $&vdr_idle_v V)"
  quit 1
end
ac dec 40 1 10e9
let t = -v(vdr)/v(vsns)
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata regloop.dat t
.endc
.end
