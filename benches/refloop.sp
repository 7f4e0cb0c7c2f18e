* refloop: loop gain of the beta multiplier of pa_ref, loop broken at MP1 gate
* pa_ref_core is pa_ref with the mirror's diode node VP and MP1's gate VPG brought out; here a
* 1 GH coil joins them (closed at DC: the on-state operating point) and a 1 F capacitor injects
* ac 1 at VPG. Loop gain T = v(vp)/v(vpg), 1 Hz to 10 GHz; the positive-feedback loop needs
* |T| < 1, margin_db = -20 log10 max|T|. At AC, VP no longer carries MP1's gate (~0.3 pF of VP's
* ~3.5 pF, mostly to VDDB): a small error. The deck writes T to refloop.dat; the figure is
* meas/pameas.py's (`loop --margin`).
VSB vddb_s 0 DC {vddb}
RSB vddb_s vddb 0.5
VSPA vdd_s 0 DC {vdd}
RSPA vdd_s vdda 0.5

VCTL ctl 0 DC 0
XDN bias_en ctl 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76
XDP bias_en ctl vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

XREF bias_en vg1 vxt bias_ok dbias vddb vdda 0 0 vp vpg pa_ref_core
XDEC vg1 vdda 0 vddb 0 pa_decap
LBRK vp vpg 1e9
CBRK vpg vinj 1
VINJ vinj 0 DC 0 AC 1

* Loads as in the start-up bench.
XRG vg1 g1 0 sky130_fd_pr__res_high_po w=0.69 l=4.0
XCC g1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=2
XM1 0 g1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=60
XLN okb bias_ok 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP okb bias_ok vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
VIDB dbias dbt 0
XRD dbt 0 0 sky130_fd_pr__res_high_po w=0.69 l=127

.nodeset v(vp)={vddb-0.8} v(vpg)={vddb-0.8} v(xref.vn)=0.6 v(xref.vcn)=0.9 v(xref.vcp)={vddb-0.85}
+ v(xref.s)=0

.save v(vp) v(vpg) i(vidb)

.control
set num_threads=1
op
let ion = i(vidb)
if ion < 10e-6
  echo "error: the operating point is not the reference's on state (DBIAS $&ion A)"
  quit 1
end
ac dec 20 1 10e9
let t = v(vp)/v(vpg)
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata refloop.dat t
.endc
.end
