* psrr: rejection of VDDB at VG1 and VG2, DC (1 Hz) to 20 MHz
* pa_ref with pa_decap and the loads of the start-up bench; VDDB carries ac 1 (through 0.5 ohm),
* VDDPA is quiet; BIAS_EN comes from a logic inverter on VDDB, so it carries the ripple too.
VSB vddb_s 0 DC {vddb} AC 1
RSB vddb_s vddb 0.5
VSPA vdd_s 0 DC {vdd}
RSPA vdd_s vdda 0.5

* BIAS_EN driver: inv_2-sized inverter on VDDB, input low.
VCTL ctl 0 DC 0
XDN bias_en ctl 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76
XDP bias_en ctl vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

XREF bias_en vg1 vg2 bias_ok dbias vddb vdda 0 pa_ref
XDEC vg1 vg2 0 vddb 0 pa_decap

* Loads as in the start-up bench.
XRG vg1 g1 0 sky130_fd_pr__res_high_po w=0.69 l=4.0
XCC g1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=2
XM1 0 g1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=60
XM2 0 vg2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=120
XLN okb bias_ok 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP okb bias_ok vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
VIDB dbias dbt 0
XRD dbt 0 0 sky130_fd_pr__res_high_po w=0.69 l=127

* The loop's on state for the operating point (the start-up circuit is not run in .ac).
.nodeset v(xref.vp)={vddb-0.8} v(xref.xb.vn)=0.6 v(xref.xb.vcn)=0.9 v(xref.xb.vcp)={vddb-0.85}
+ v(xref.xb.s)=0

.save v(vg1) v(vg2) v(vddb) i(vidb)

.control
set num_threads=1
op
let ion = i(vidb)
if ion < 10e-6
  echo "error: the operating point is not the reference's on state (DBIAS $&ion A)"
  quit 1
end
ac dec 20 1 20e6
let g1 = vdb(vg1) - vdb(vddb)
let g2 = vdb(vg2) - vdb(vddb)
meas ac g1_max max g1 from=1 to=20e6
meas ac g2_max max g2 from=1 to=20e6
let rejection_db = -g1_max
if g2_max > g1_max
  let rejection_db = -g2_max
end
print rejection_db
.endc
.end
