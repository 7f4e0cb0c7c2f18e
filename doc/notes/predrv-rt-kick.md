# pa_predrv: the target switch saw 1.97 V when BIAS_EN rose

**What failed.** In onoff at tt with VDDB 1.92 V, the largest terminal voltage of the pre-driver's
thin devices was 1.973 V against the 1.95 V rating (project row predrv_stress). It was MPRS, the
80 um pfet that connects the regulator's target divider to VDDB, at 1.194 us, the moment BIAS_EN
rose.

**Cause.** While BIAS_EN is low, RT (MPRS's drain, the top of the divider) rests at VSS and MPRS
holds the whole of VDDB. When BIAS_EN rises, BENB falls by 1.9 V in well under a nanosecond and
MPRS's gate-drain overlap pushes RT down before the channel turns on. RT carried only its
junction and the divider's resistor, so it went to -66 mV and MPRS's Vds to 1.94 + 0.066 V.

**Fix.** A 1.8 pF MIM (CRT, 30 x 30 um) from RT to VSS. It has no effect on the divider's ratio
or on the filter, because MPRS's on-resistance with 1.8 pF is a pole at ~4 GHz. In a short deck
(onoff's netlist at tt, VDDB 1.92, without the carrier, run to 1.3 us) RT now dips to -2.2 mV and
MPRS's peak Vds is 1.940 V, which is VDDB's own peak. With 3.6 pF the dip was -1.1 mV, so the
smaller capacitor was kept. The margin between VDDB's top with the tone (1.94 V) and the rating
stays 10 mV for any thin device that holds the rail while off.
