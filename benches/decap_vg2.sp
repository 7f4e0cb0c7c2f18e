* decap_vg2: ripple that M2's gate-drain capacitance leaves on VG2 at 2.4 GHz, pa_decap alone
* VG2 is fed through a res_high_po divider from VDDPA (the pump is not in this bench; at 2.4 GHz
* pa_decap's MIM, ~2.6 ohm, holds VG2, not its feed); M2 (nfet_g5v0d10v5 1200/0.5) runs at 40 mA
* with its source at an RF ground and its drain swung by 2 V peak at f0 through 1 ohm. pa_decap's
* other nodes sit on their rails. Printed: vg2_ripple_mv, the peak ripple at f0.

VSPA vdd_s 0 DC {vdd}
RSPA vdd_s vdda 0.5
VSB vddb_s 0 DC {vddb}
RSB vddb_s vddb 0.5

* ---- VG2 divider (pa_ref's units) ----
XRT vdda vg2 0 sky130_fd_pr__res_high_po w=1.41 l=10.93
XRB vg2 0 0 sky130_fd_pr__res_high_po w=1.41 l=207.67

* ---- the block ----
* VDR from a bench source at its running level (the pre-driver is not in this bench)
VVDR vdr_s 0 DC {0.875*vddb}
RVDR vdr_s vdr 1
XDEC vg1 vg2 vdr vddb 0 pa_decap
* VG1 held near its level through the replica's ~2.5 kohm
VG1S vg1_s 0 DC 0.67
RG1 vg1_s vg1 2.5k

* ---- M2 at its running current ----
VD d_s 0 DC {vdd} AC 2
RD d_s d 1
XM2 d vg2 x 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=120
IX x 0 DC 40m
CX x 0 1n

.save v(vg2) v(x)

.control
set num_threads=1
op
let vx = v(x)
if vx < 0.05
  echo "error: M2's source sits at $&vx V: M2 cannot carry 40 mA here"
  quit 1
end
ac lin 1 2.4e9 2.4e9
let vg2_ripple_mv = mag(v(vg2)) * 1000
print vg2_ripple_mv
.endc
.end
