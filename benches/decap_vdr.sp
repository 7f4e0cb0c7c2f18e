* decap_vdr: impedance of VDR's MOS decap in pa_decap, at the tone and at the carrier
* VDR is held at its running level (0.875 VDDB) through a 1 uH choke and driven by 1 A of AC
* current, so v(vdr) reads Z directly; the other nodes sit on their rails. Printed: |Z| at 20 MHz
* and at 2.4 GHz, and the capacitance that |Z| at 20 MHz amounts to.

VVDR vdr_s 0 DC {0.875*vddb}
LVDR vdr_s vdr 1u
IAC 0 vdr DC 0 AC 1
VSB vddb 0 DC {vddb}
VG1S vg1 0 DC 0.67
VG2S vg2 0 DC {0.95*vdd}
XDEC vg1 vg2 vdr vddb 0 pa_decap

.save v(vdr)

.control
set num_threads=1
ac lin 3 20e6 40e6
let zmag = mag(v(vdr))
let vdr_z20m_ohm = zmag[0]
let vdr_c_nf = 1e9 / (2 * pi * 20e6 * zmag[0])
print vdr_z20m_ohm vdr_c_nf
ac lin 3 2.4e9 4.8e9
let zf0 = mag(v(vdr))
let vdr_zf0_mohm = zf0[0] * 1000
print vdr_zf0_mohm
.endc
.end
