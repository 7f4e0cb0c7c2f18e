* pcell_cd: capacitance and loss at M2's drain, pa_pcell alone, biased as in the pa bench at rest
*
* VG1 from a bench source through the cell's own Rg, VG2 at 0.95 VDDPA, DRV held at mid-rail
* through 1 kohm, D fed from {vdd} through a 1 uH choke. An AC current of 1 A into D reads Z(D);
* Cd = Im(1/Z)/w at 2f0 is what pa_load's LX resonates, Rp = 1/Re(1/Z) at f0 what the drain loses.
VPA pa_src 0 {vdd}
LFEED pa_src d 1u
VG1 vg1 0 0.67
VG2 vg2 0 {0.95*vdd}
VDRV drv_s 0 {vddb/2}
RDRV drv_s drv 1k
IAC 0 d dc 0 ac 1
XPC drv vg1 vg2 d 0 pa_pcell
.control
set num_threads=1
ac lin 3 2.4e9 7.2e9
let yd = 1 / v(d)
let omega = 2 * pi * real(frequency)
let cap = imag(yd) / omega
let gd = real(yd)
let cd_pf = cap[1] * 1e12
let cd_f0_pf = cap[0] * 1e12
let rp_f0_kohm = 1e-3 / gd[0]
echo "cd_pf = $&cd_pf"
echo "cd_f0_pf = $&cd_f0_pf"
echo "rp_f0_kohm = $&rp_f0_kohm"
.endc
.end
