# Output power against G1's swing at ss_cold

At the slow corner the stage must not turn a change of G1's swing into a larger change of output,
or any ripple left on the pre-driver's rail comes out as amplitude modulation. The aim is at most
2 dB of output per dB of G1's swing at ss_cold, VDDB 1.62 V. The first cut moved ~4.2 dB per dB.

We ran the whole PA at ss_cold (VDDPA = VDDB = 1.62 V, -40 C) with the kept netlist and the
first cut's pre-driver on VDDB, and lowered G1's swing by adding a capacitor from G1 to VSS
(exploration deck, not kept: pa_inmatch, pa_predrv, pa_pcell, pa_ref and pa_load as in
benches/pa.sp, through `signoff sim` at ss_cold with VDDB 1.62). G1's swing is the amplitude of
its 2.4 GHz fundamental.

| extra C at G1 | G1 swing (V) | Pout (dBm) | PAE (%) | slope from the row above (dB/dB) |
|---|---|---|---|---|
| none | 0.602 | 11.56 | 30.6 | - |
| 0.3 pF | 0.495 | 10.65 | 27.2 | 0.53 |
| 0.6 pF | 0.419 | 9.78 | 24.0 | 0.60 |

The stage moves 0.5-0.6 dB of output per dB of G1's swing, inside the 2 dB aim. With no added
capacitor the run gives the same figures as the pa bench at ss_cold, VDDB 1.62 (11.55 dBm, 30.5%).
Because the output now rises slowly with the drive, more swing from the pre-driver buys little
output at ss: a third more swing than the first cut's would add about 1.3 dB.
