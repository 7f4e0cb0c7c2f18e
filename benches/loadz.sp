* loadz: the impedance at M2's drain, pa_load with pa_pcell's drain capacitance in place (R3)
*
* pa_pcell biased as in the pa bench's quiescent state (VG1 from a bench source through the
* cell's own Rg, VG2 at pa_boost's level 0.64 VDDPA + 1.05 V, DRV held at its mid-rail through 1 kohm), pa_load fed from
* {vdd} through 0.2 ohm and loaded by 50 ohm. An AC current of 1 A into D reads Z(D) directly.
* Figures: Z(f0) as Ropt = Re Z, its reactance, magnitude and angle; |Z| at 2f0 and 3f0 as ratios
* to Ropt.
VPA pa_src 0 {vdd}
RPA pa_src vddpa 0.2
VG1 vg1 0 0.63
VG2 vg2 0 {0.64*vdd+1.05}
VDRV drv_s 0 {vddb/2}
RDRV drv_s drv 1k
IAC 0 d dc 0 ac 1
XPC drv vg1 vg2 d 0 pa_pcell
XLD vddpa d rfout 0 pa_load
RL rfout 0 50
.control
set num_threads=1
ac lin 3 2.4e9 7.2e9
let zr = real(v(d))
let zm = mag(v(d))
let ropt = zr[0]
let x1 = imag(v(d))
let z1 = zm[0]
let z2 = zm[1]
let z3 = zm[2]
let z1i = x1[0]
let z1a = 180 / pi * atan(z1i / ropt)
let r2 = z2 / ropt
let r3 = z3 / ropt
echo "ropt_ohm = $&ropt"
echo "z1_imag_ohm = $&z1i"
echo "z1_mag_ohm = $&z1"
echo "z1_angle_deg = $&z1a"
echo "z2_ohm = $&z2"
echo "z3_ohm = $&z3"
echo "z2_over_ropt = $&r2"
echo "z3_over_ropt = $&r3"
.endc
.end
