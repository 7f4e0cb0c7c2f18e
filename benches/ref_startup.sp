* ref_startup: pa_ref alone as drawn, with pa_decap and its loads; supply ramp, disable, re-enable
* Rails VDDB and VDDPA rise from 0 in 1 us through 0.5 ohm; BIAS_EN comes from a logic-sized
* CMOS inverter on VDDB whose input is held low, so BIAS_EN follows the rail; BIAS_EN falls at
* 4 us, stays low for 1 us, and rises again at 5 us; the run ends at 10 us.
* Windows judged: 0-4 us (ramp) and 5-10 us (re-enable); settle_us comes from the post script
* (meas/pameas.py settle) on startup.dat and startup_intended.txt.
* Intended state: a separate .op of this same circuit with the sources at their DC values (the
* final rails, BIAS_EN high) and the reference's loop forced into its on state by .nodeset,
* run before the transient; it is written to startup_intended.txt, never the run's own end.
* Printed at the end of the run: pdc_ref_mw, both rails' power (reference, divider, BIAS_OK, and
* the DBIAS current into its termination; the bench's two inverters draw no static current),
* vg1_v, vxt_v, dbias_ua.

* ---- supplies through their source impedance ----
VSB vddb_s 0 DC {vddb} PWL(0 0 1u {vddb})
RSB vddb_s vddb 0.5
VSPA vdd_s 0 DC {vdd} PWL(0 0 1u {vdd})
RSPA vdd_s vdda 0.5

* ---- BIAS_EN driver: inverter like a logic output (inv_2-sized) on VDDB ----
VCTL ctl 0 DC 0 PWL(0 0 4u 0 4.001u {vddb} 5u {vddb} 5.001u 0)
XDN bias_en ctl 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76
XDP bias_en ctl vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* ---- the block and its decoupling ----
XREF bias_en vg1 vxt bias_ok dbias vddb vdda 0 ndiv pa_ref
* VDR from a bench source at its running level (the pre-driver is not in this bench); VG2's MIM,
* whose node pa_boost drives, on VDDPA
VVDR vdr_s 0 DC {0.875*vddb}
RVDR vdr_s vdr 1
XDEC vg1 vdda vdr vddb 0 pa_decap

* ---- loads ----
* VG1 -> Rg (res_high_po ~2.5 kohm, as in pa_pcell) -> G1: Cc (4 pF MIM, DRV side at AC ground)
* and M1's gate (nfet_01v8 600/0.15, drain and source at VSS: its full gate capacitance).
XRG vg1 g1 0 sky130_fd_pr__res_high_po w=0.69 l=4.0
XCC g1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=2
XM1 0 g1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=60
* VXT -> pa_boost's VG2 leg: the replica's ~20 uA into VXT, and the thick foot switch at NDIV
IREP 0 vxt 20u
XFT ndiv bias_en 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* BIAS_OK -> a CMOS logic input.
XLN okb bias_ok 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP okb bias_ok vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DBIAS -> the pre-driver's termination: res_high_po ~60 kohm to VSS (~1.2 V at 20 uA), through
* a 0 V ammeter of the bench.
VIDB dbias dbt 0
XRD dbt 0 0 sky130_fd_pr__res_high_po w=0.69 l=127

* The loop's on state, for the intended-state .op only (the transient starts from all-zero rails).
.nodeset v(xref.vp)={vddb-0.8}

.csparam vddb_c={vddb}
.csparam vdd_c={vdd}
.save v(vg1) v(vxt) i(vsb) i(vspa) i(vidb)

.control
set num_threads=1
* ---- intended state: the on state at the final rails ----
op
let ion = i(vidb)
if ion < 10e-6
  echo "error: the intended-state .op did not find the reference on (DBIAS $&ion A)"
  quit 1
end
let vg1_int = v(vg1)
let vxt_int = v(vxt)
echo "v(vg1) = $&vg1_int" > startup_intended.txt
echo "v(vxt) = $&vxt_int" >> startup_intended.txt
* ---- ramp from all-zero rails, disable, re-enable ----
* (the sources' DC values gave the intended state; the ramp's operating point has them at 0)
alter @vsb[dc] = 0
alter @vspa[dc] = 0
tran 1n 10u 0 2n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vg1) v(vxt)
meas tran ib avg i(vsb) from=9.5u to=10u
meas tran ipa avg i(vspa) from=9.5u to=10u
meas tran idb avg i(vidb) from=9.5u to=10u
meas tran vg1_end avg v(vg1) from=9.5u to=10u
meas tran vxt_end avg v(vxt) from=9.5u to=10u
let pdc_ref_mw = -(ib*vddb_c + ipa*vdd_c)*1e3
let vg1_v = vg1_end
let vxt_v = vxt_end
let dbias_ua = idb*1e6
print pdc_ref_mw vg1_v vxt_v dbias_ua
.endc
.end
