# mastcascode: 2.4 GHz cascode inverse class-F power amplifier, SKY130 hard IP

mastcascode is the transmit power amplifier of a short-range 2.4 GHz radio on SKY130. It takes
a 0 dBm carrier from a 50 ohm source and drives a 50 ohm load through an inverse class-F load
network, from a PA rail VDDPA and a bias and driver rail VDDB that it shares with the
transceiver's logic. A thick-oxide cascode sits over a thin input device, so the drain can swing
to about pi times the supply while every thin device stays within 1.95 V. VG1 comes from an
on-chip beta-multiplier reference that rejects VDDB. The cascode's gate VG2 stands above the
supply, so a small charge pump (pa_boost) clocked by the 32 MHz logic clock lifts it to about
2.1-2.3 V. The pre-driver runs from its own regulated rail VDR, and a small controller, pa_ctrl,
sequences the bias and the driver from EN.

It meets its output power, efficiency, stress, sideband, spur and settling rows at every corner
(13.07 dBm at worst against 13 dBm, full run, core extracted). The worst of the ten mismatch
samples at ss, 85 C gives 13.01 dBm, 0.01 dB over its row, and the other nine 13.03 dBm or more
(CI). It does not meet the 2f0 and 3f0 drain impedance targets, the drawn power cell's
drain capacitance, or the bias rejection stretch row. The results table below shows every row with its status.

```
 VDDB 1.62-1.92 V (shared with logic)                                     VDDPA 1.62-1.92 V
   |                  |                                |                          |
RFIN--[pa_inmatch]--IN--[pa_predrv]--DRV--Cc--+--G1    |           +--------------+-------------+
 50 ohm  L-match,       input, gate and      |   |     |           | pa_load: LX from D to P,   |
 0 dBm   DC block,      driving stages       Rg  M1 nfet_01v8      | feed P-L1-N, L2 || C2 to   |
         shunt R        on VDR; VDR from a   |   |X                | VDDPA (2f0 short at P),    |
                        pfet-pass regulator VG1  M2 nfet_g5v0d10v5 | 3f0 trap at D, CS/CO to 50 |--RFOUT
                        ^DRV_EN ^BIAS_EN         D-----------------+----------------------------+
                        |       |         [pa_pcell] |VG1 |VG2
 EN, CLK, RST_N--[pa_ctrl]--+---+--BIAS_EN--[pa_ref: beta multiplier, start-up, REFOK, VG1, VXT, DBIAS]
         READY<--'  ^              |                        | REFOK, VXT = 0.35 VDDPA
                    |              +--BIAS_EN, CLK--[pa_boost: VBST pump from VDDPA, VG2 = VXT + Vgs,
                    +--BIAS_OK (REFOK and VG2 good)--'       VG2-good detector]
                                          [pa_decap: VG1, VG2, VDDB MIMs; VDR MOS decap]
```

## Where the figures come from

Each figure names its source and the run that made it.

| name | what ran | netlist |
|---|---|---|
| full run | `signoff run signoff/pa.toml`: every bench at the five locked corners (tt; ss and ff at -40 and 85 C with both rails at 1.62 or 1.92 V), VDDB at both ends of its range, and the fixed-seed mismatch samples | transistors: pa_pcell, pa_ref and pa_decap extracted from their layout (Magic, C only), the rest schematic with estimated wire loads ("core extracted") |
| CI | the same `signoff run signoff/pa.toml`, run by .ci/run on a clean clone of 551725c, with the pa bench at 8 ps steps | as the full run |
| stop sim | `signoff sim signoff/pa.toml onoff_stop --corner ff_hot` on df54de5 (the circuits of 551725c), for CI's run of that bench, which timed out | as the full run |
| logic | the command bench `logic` of the full run (Icarus and Verilator) | RTL |
| flow | the command bench `flow` of the full run: pa_ctrl through the stock OpenROAD flow on sky130hd | routed layout |
| pa_pcell | `signoff run signoff/pa_pcell.toml`: DRC, LVS and the drain capacitance of the drawn cell | extracted layout |
| boost note | the pump alone in a plain deck at each corner, with pa_top's loads (doc/notes/boost-first-cut.md) | pa_boost schematic |
| spectra | `make spectra`: the model bench at seven corners, then model/spectra.py | the model, fitted from block runs on the full run's netlists |
| tone-check | `make tone-check`: the pa bench with VDDB's tone at 1 MHz, ss_hot, VDDB 1.62 V | transistors, core extracted |

The results table comes from CI's run of commit 551725c, and its rows of onoff_stop from the
stop sim. The other full-run figures come from a full run started on commit 656868d, with the pa
bench at 4 ps steps. Against it, CI's run of 0652cc5 moved Pout by at most 0.02 dB and PAE by at
most 0.21 points. The spectra and tone-check runs were made
on the netlists of 86fdbbd, before the revisions of the reference and the pre-driver for their
enable stress.

## Pins

| pin | direction | min (V) | max (V) | notes |
|---|---|---|---|---|
| RFIN | input | -0.7 | 0.7 | 0 dBm carrier from 50 ohm (0.63 V peak EMF); AC-coupled inside, so any DC is blocked |
| RFOUT | output | -2.1 | 2.1 | into 50 ohm, DC-blocked inside; 2.0 V peak at 16.1 dBm |
| VDDPA | supply | 1.62 | 1.92 | drain feed through L2, L1 and LX; pa_boost's pump; the VXT divider |
| VDDB | supply | 1.62 | 1.92 | pre-driver, reference, pa_ctrl, the pump's clock gate; may carry the logic's ripple |
| VSS | ground | 0 | 0 | one ground and substrate tie |
| EN | input | 0 | VDDB | asynchronous, 1 = on |
| CLK | input | 0 | VDDB | 32 MHz logic clock; clocks pa_ctrl and, gated by BIAS_EN, pa_boost's pump |
| RST_N | input | 0 | VDDB | asynchronous assert, synchronous release |
| READY | output | 0 | VDDB | 1 while the driver runs and BIAS_OK is high; falls with no clock edge when BIAS_OK falls |

The extremes of RFIN and RFOUT are the carrier's swing at the rated drive and load. Neither pin
was run beyond them. CLK reaches the analog block as well as pa_ctrl, so it must run whenever
EN is high. Without it VBST and VG2 droop, BIAS_OK falls and READY follows (see Enable timing).

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDDPA | 1.62 V | 1.80 V | 1.92 V |
| VDDB | 1.62 V | 1.80 V | 1.92 V |
| ambient | -40 C | 25 C | 85 C |
| carrier | 2.4 GHz, 0 dBm available from 50 ohm | | |
| load | 50 ohm | | |
| tone on VDDB (the logic's ripple), rated | | | 20 mV at 20 MHz |
| CLK, running while EN is high | | 32 MHz | |
| VDDPA feed that the figures were taken with | 0.2 ohm, no series inductance (0.5 ohm in startup, boost and psrr, which run no carrier) | | |
| VDDB feed that the figures were taken with | 0.5 ohm, no series inductance | | |
| VDDPA decoupling | at the IP's pin, required: the load's f0 and 2f0 currents return through VDDPA | | |

Every bench drives CLK at 32 MHz with 200 ps edges from 50 ohm. No other clock frequency was
run. The load network returns its f0 and 2f0 currents through L2 || C2 into VDDPA, and the IP
has no decoupling of its own on VDDPA, so the supply's impedance at the pin is part of the
output match. No feed with more impedance than the one above was run, such as a bond wire with
no capacitor at the pin. The loop benches (regloop and drvloop) run from ideal rails.

## Electrical characteristics

The table gives every row of the specification and the project's own rows, its least, typical
and largest value over the corners, VDDB ends and mismatch samples that were run, where the
worst lies and its status. Misses are shown as misses. The typical column is the tt corner at
VDDB 1.62 and 1.92 V where there are two values.

<!-- results begin -->
Generated by design/datasheet_tables.py from the runs named in the last column; do not edit.

| row | limit | min | typ (tt) | max | worst at | status | source, run |
|---|---|---|---|---|---|---|---|
| pout | >= 13 dBm | 13.06 | 14.69 / 15.08 | 16.1 | ss_hot vddb=1.62 | met | transistors: core extracted, rest schematic; CI |
| pae | >= 25 % | 28.03 | 35.52 / 33.35 | 39.76 | ss_hot vddb=1.92 | met | transistors: core extracted, rest schematic; CI |
| m1_vds | <= 1.95 V | 1.154 | 1.506 / 1.487 | 1.606 | ff_hot vddb=1.62 | met | transistors: core extracted, rest schematic; CI |
| m1_vgs | <= 1.95 V | 1.218 | 1.299 / 1.426 | 1.514 | ss_cold vddb=1.92 | met | transistors: core extracted, rest schematic; CI |
| m1_vgd | <= 1.95 V | 1.294 | 1.413 / 1.543 | 1.713 | ff_hot vddb=1.92 | met | transistors: core extracted, rest schematic; CI |
| m2_vdg | <= 5 V | 1.835 | 2.03 / 2.54 | 2.999 | ff_cold vddb=1.92 | met | transistors: core extracted, rest schematic; CI |
| ref_settle | <= 2 us | 1.371 | 1.588 / 1.59 | 1.926 | ss_cold vddb=1.92 | met | transistors: core extracted, rest schematic; CI |
| sideband | <= -45 dBc | -67.34 | -59.5 / -66.24 | -57.45 | ss_hot vddb=1.62 | met | transistors: core extracted, rest schematic; CI |
| pdc_tt | <= 140 mW | 88.45 | 88.45 | 88.45 | tt | met | transistors: core extracted, rest schematic; CI |
| s11 | <= -10 dB | -20.93 | -17.89 | -14.73 | ss_hot | met (stretch) | transistors: core extracted, rest schematic; CI |
| psrr | >= 40 dB | 33.24 | 33.53 / 33.59 | 34.31 | ss_cold vddb=1.62 | missed (stretch) | transistors: core extracted, rest schematic; CI |
| function_tt | >= 13 dBm | 14.96 | 14.96 | 14.96 | tt | met | transistors: core extracted, rest schematic; CI |
| function | >= 13 dBm | 13.05 | 14.69 / 15.09 | 16.1 | ss_hot vddb=1.62 | met | transistors: core extracted, rest schematic; CI |
| ref_loop | >= 3 dB | 7.53 | 7.777 / 7.836 | 8.049 | ff_hot vddb=1.62 | met | transistors: core extracted, rest schematic; CI |
| drv_loop | >= 45 deg | 93.59 | 96.39 / 97.41 | 100.4 | ss_hot vddb=1.62 | met | transistors: core extracted, rest schematic; CI |
| ref_settle_mc | <= 2 us | 1.369 | - | 1.935 | ss_cold vddb=1.92 sample 5 | met | transistors: core extracted, rest schematic; CI |
| pout_mc | >= 13 dBm | 13.01 | - | 13.96 | ss_hot sample 8 | met | transistors: core extracted, rest schematic; CI |
| pae_mc | >= 25 % | 29.73 | - | 34.65 | ss_hot sample 10 | met | transistors: core extracted, rest schematic; CI |
| model_pout | <= 0.5 dB | 0.0195 | 0.0297 | 0.0394 | ff_cold | met | model against the transistors; CI |
| logic_bench | <= 0 | 0 | 0 | 0 | tt | met | RTL (Icarus, Verilator); CI |
| logic_reset | <= 0 | 0 | 0 | 0 | tt | met | RTL (Icarus, Verilator); CI |
| flow_setup | >= 0 ns | 3.351 | 3.351 | 3.351 | tt | met | routed layout (OpenROAD, sky130hd); CI |
| flow_hold | >= 0 ns | 0.1574 | 0.1574 | 0.1574 | tt | met | routed layout (OpenROAD, sky130hd); CI |
| flow_drc | <= 0 | 0 | 0 | 0 | tt | met | routed layout (OpenROAD, sky130hd); CI |
| mim_stress | <= 5 V | 2.358 | 2.748 / 3.455 | 4.281 | ff_cold vddb=1.92 | met | transistors: core extracted, rest schematic; CI |
| boost_stress | <= 5 V | 3.294 | 3.695 | 3.902 | ff_cold | met | transistors: core extracted, rest schematic; CI |
| boost_stress_onoff | <= 5 V | 3.322 | 3.713 / 3.728 | 3.955 | ff_cold vddb=1.92 | met | transistors: core extracted, rest schematic; CI |
| spur | <= -60 dBc | -98.09 | -90.39 / -98.09 | -71.31 | ff_cold vddb=1.92 | met | transistors: core extracted, rest schematic; CI |
| load_loss | <= 1 dB | 0.945 | 0.948 / 0.948 | 0.962 | ff_cold vddb=1.62 | met | transistors: core extracted, rest schematic; CI |
| stop_ready | <= 0.7 us | 0.4616 | - | 0.4616 | ff_hot | met | transistors: core extracted, rest schematic; stop sim |
| stop_vg2 | <= 10 mV | 0.029 | - | 0.029 | ff_hot | met | transistors: core extracted, rest schematic; stop sim |
| stop_m1 | <= 1.95 V | 1.713 | - | 1.713 | ff_hot | met | transistors: core extracted, rest schematic; stop sim |
| stop_m2 | <= 5 V | 2.784 | - | 2.784 | ff_hot | met | transistors: core extracted, rest schematic; stop sim |
| stop_boost | <= 5 V | 3.591 | - | 3.591 | ff_hot | met | transistors: core extracted, rest schematic; stop sim |
| load_f0_angle | -15 to 15 deg | -12.96 | -3.635 | 5.356 | ss_hot | met | transistors: core extracted, rest schematic; CI |
| load_2f0_open | >= 3 | 1.338 | 1.839 | 1.839 | ss_hot | **missed** (pending) | transistors: core extracted, rest schematic; CI |
| load_3f0_short | <= 0.1 | 0.1197 | 0.1197 | 0.2223 | ff_hot | **missed** (pending) | transistors: core extracted, rest schematic; CI |
| predrv_dtau | -20 to 20 ps/V | -6.238 | 5.33 / 2.443 | 5.89 | ss_cold vddb=1.62 | met | transistors: core extracted, rest schematic; CI |
| vdr_reject | >= 26 dB | 26.11 | 28.6 / 29.68 | 30.96 | ff_hot vddb=1.62 | met | transistors: core extracted, rest schematic; CI |
| reg_loop | >= 45 deg | 65 | 66.09 / 65.76 | 67.52 | ff_hot vddb=1.62 | met | transistors: core extracted, rest schematic; CI |
| predrv_stress | <= 1.95 V | 1.641 | 1.641 / 1.941 | 1.942 | ff_hot vddb=1.92 | met | transistors: core extracted, rest schematic; CI |
| predrv_pulse_stress | <= 1.95 V | 1.641 | 1.643 / 1.944 | 1.946 | ff_cold vddb=1.92 | met | transistors: core extracted, rest schematic; CI |
| ref_pulse_stress | <= 1.95 V | 1.641 | 1.643 / 1.942 | 1.946 | ss_cold vddb=1.92 | met | transistors: core extracted, rest schematic; CI |
| idle_vddb_before_pulse | <= 10 uA | -0.1465 | -0.1215 / -0.1024 | 3.547 | ff_hot vddb=1.92 | met | transistors: core extracted, rest schematic; CI |
| idle_vddb_after_pulse | <= 10 uA | 0.01028 | 0.02307 / 0.03356 | 3.298 | ff_hot vddb=1.92 | met | transistors: core extracted, rest schematic; CI |
| predrv_crest_stress | <= 1.95 V | 1.945 | 1.946 | 1.948 | ss_cold vddb=1.92 | met | transistors: core extracted, rest schematic; CI |
| ref_crest_stress | <= 1.95 V | 1.944 | 1.944 | 1.949 | ff_cold vddb=1.92 | met | transistors: core extracted, rest schematic; CI |
| ref_stress | <= 1.95 V | 1.642 | 1.642 / 1.942 | 1.942 | ss_hot vddb=1.92 | met | transistors: core extracted, rest schematic; CI |
| drv_loop_nyquist | 0 to 0 | 0 | 0 / 0 | 0 | tt vddb=1.62 | met | transistors: core extracted, rest schematic; CI |
| ctrl_sequence | <= 0 | 0 | 0 | 0 | tt | met | RTL in ngspice (d_cosim); CI |
<!-- results end -->

Figures from other benches of the full run and from other runs:

| quantity | value | source, run |
|---|---|---|
| Pout, PAE at tt, VDDPA = VDDB = 1.8 V | 14.98 dBm, 34.5% | transistors, core extracted, full run (pa) |
| total DC power at tt, VDDB 1.8 V | 88.4 mW | transistors, core extracted, full run (pa) |
| output with EN low, below the on-state output | 113.6 dB or more | transistors, core extracted, full run (onoff) |
| VDDPA current with EN low | 13.0-20.5 uA | transistors, core extracted, CI (onoff) |
| VDDB current with EN low | 0.1-4.1 uA before the first enable; 19-258 uA 150-250 ns after EN falls | transistors, core extracted, CI (onoff) |
| VDDB current with BIAS_EN low, no carrier | at most 3.5 uA (ff_hot), before a 100 ns enable and 0.5 us after it | transistors, core extracted, CI (bias_pulse) |
| spur at the clock's offset (32 MHz) | -71.4 dBc at worst (ff_cold, VDDB 1.92), -89.1 dBc at tt | transistors, core extracted, CI (pa) |
| drain network loss at f0 | 0.946-0.964 dB, 0.949 at tt | transistors, core extracted, full run (pa) |
| VG2 and VBST while running | VG2 2.05 (ss_hot) to 2.30 V (ff_cold), 2.22 V at tt; VBST 2.89 to 3.37 V, 3.21 V at tt | transistors, core extracted, full run (pa) |
| pump's own power, CLK running | 0.27 (ss_cold) to 0.87 mW (ff_cold), 0.50 mW at tt | pa_boost schematic, boost note |
| pa_pcell's drain capacitance (its own row, bar 0.92 pF) | 1.02-1.06 pF, **missed** (pending) | extracted layout, pa_pcell |

The EN-low currents are the means over the bench's two EN-low windows, 0.8-0.9 us (before the
first enable) and 3.10-3.20 us (150-250 ns after EN falls), with the carrier and the rail tone
present. The row figure is the larger of the two, and the VDDB split between them was read from
CI's onoff waveforms. VDDB's current after the disable is still falling (4-126 uA over 250-300 ns
after EN falls). It is the pre-driver regulator's input pair, MN1 and MN2: the off hold ties
their sources to VSS while their gates, the filtered target REF and VDR's sense FBD, fall with
the target filter and VDR's discharge, and MPOFF and MPOFM feed their drains from VDDB. At tt
with VDDB 1.62, the two devices in a dc deck at REF's, PG's and VDR's levels from the onoff
waveforms of CI's run of 3092be7 (core extracted, pre-driver schematic; FBD taken as 0.56 VDR) carry 197, 71 and 21 uA 150, 200 and 250 ns after EN falls,
where VDDB's current averaged over 50 ns is 129, 59 and 23 uA. With no carrier, VDDB draws only
leakage with BIAS_EN low, from the operating point and 0.5 us after a 100 ns enable (bias_pulse's
rows idle_vddb_before_pulse and idle_vddb_after_pulse), and after 20 ns to 1.5 us enables in
copies of that bench (doc/notes/pa_ref-latch-after-disable.md). The VDDPA current flows mostly in
the balancing divider of the 3f0 trap's two capacitors (about 100 kohm). With BIAS_EN low the VXT divider's foot is open and VBST is tied to
VDDPA, so the pump and its leg draw almost nothing.

## Enable timing

pa_ctrl raises BIAS_EN once EN has passed its two-flop synchroniser and BIAS_EN has been low for
at least 32 cycles (1.0 us at 32 MHz). BIAS_EN starts the reference and, with CLK, the pump.
DRV_EN follows 40 cycles (1.25 us) after BIAS_EN, and only while the synchronised BIAS_OK is
high. BIAS_OK is the reference's REFOK and pa_boost's VG2-good detector together, so the driver
waits for a pumped VG2 too. If BIAS_OK falls while BIAS_EN is high, DRV_EN drops on the next
edge and rises again only 40 cycles after BIAS_OK has returned. EN low or RST_N low clears both
enables at once, without a clock edge, so a stopped clock cannot keep the PA transmitting. The
same clear means that an EN pulse of under ~200 ns can leave BIAS_EN high for 100 ns or less,
and the pre-driver and the reference are run through such a pulse too (bias_pulse, under Stress
margins).

READY is DRV_EN and BIAS_OK, both synchronised and as it comes. The unsynchronised term lets
READY fall with no clock edge. This matters when CLK stops with EN high, because the pump then
stops, VG2 droops towards VDDPA, the detector drops BIAS_OK, and pa_ctrl has no edge to act on.
READY then falls by itself, and DRV_EN stays high until EN falls. Logic that reads READY should
synchronise it.

| event | time | source, run |
|---|---|---|
| EN high to BIAS_EN high | 2-3 cycles (the synchroniser), once BIAS_EN has been low 32 cycles | RTL, logic |
| BIAS_EN to DRV_EN | 40 cycles, 1.25 us | RTL, logic |
| VG1 and VG2 settled to 1% after a 1 us ramp or a re-enable | 1.93 us worst (ss_cold), 1.94 us in 80 mismatch samples | transistors, core extracted, full run (startup) |
| VG2 settled after a re-enable alone | 0.33-0.60 us | pump schematic, core extracted, `signoff sim` boost (boost note) |
| DRV_EN and READY high in onoff | 2.443 us, with EN high at 1.0 us | transistors, core extracted, full run (onoff) |
| EN low to enables low | no clock needed | RTL, logic; transistors, onoff |
| CLK stopped with EN high to BIAS_OK low | 330-530 ns | pump schematic, core extracted, `signoff sim` boost (boost note) |
| CLK stopped with EN high to READY low | 0.46 us at ff_hot | transistors, core extracted, full run (onoff_stop) |

In the onoff bench, EN rises at 1.0 us, DRV_EN rises at 2.44 us, and the output is judged over
2.80-2.90 us. The on-window's power there is within 0.03 dB of the pa bench's at every corner
(for example 13.05 against 13.07 dBm at ss_hot, VDDB 1.62 V), so the output has settled 360 ns
after DRV_EN. VG2 is the last node to settle after a ramp from dead rails, because its roughly
30 pF is charged from VSS through the pump's 12 kohm leg. The reference settles within the 2 us
row at every corner and sample, with 63 ns to spare at ss_cold.

## Stress margins

Peaks are taken over the whole onoff run (enable, running with the 20 mV tone on VDDB, and
disable) at every corner and both VDDB ends (transistors, core extracted, CI). The bench
bias_pulse, in the same run, adds the disable that a short EN pulse leaves, with BIAS_EN low
again 100 ns after it rose, while the pre-driver's regulator is still starting and the
reference's start-up kick is still running. Both benches start VDDB's tone at one phase, and
their enable edges fall near its trough or its mean. The bench edge_crest, at VDDB 1.92 V and
the five corners, puts every edge of BIAS_EN and DRV_EN on a crest of the tone. Each pin is
driven by a buf_2 on VDDB. BIAS_OK's fall after the second disable lands on a crest at ff_cold,
28.5 ns after BIAS_EN falls, and 6-22 ns after a crest at the other corners (`signoff sim` on
551725c).

| device class | quantity | worst peak | rating | margin |
|---|---|---|---|---|
| M1, nfet_01v8 (thin) | abs Vds, Vgs, Vgd | 1.71 V (Vgd, ff_hot, VDDB 1.92) | 1.95 V | 0.24 V |
| M2, nfet_g5v0d10v5 (thick) | drain-gate | 3.00 V (ff_cold, VDDB 1.92) | 5.0 V | 2.0 V |
| cap_mim_m3_1 under the drain swing and Cc | across the plates | 4.28 V (ff_cold, VDDB 1.92) | 5.0 V | 0.72 V |
| pre-driver thin devices and VDR's MOS decap | largest terminal pair | 1.942 V (MPASS's Vds, ff_hot, VDDB 1.92) | 1.95 V | 8 mV |
| the same after a 100 ns enable (bias_pulse) | largest terminal pair | 1.946 V (MPOFM's Vgd, ff_cold, VDDB 1.92) | 1.95 V | 4 mV |
| the same with every enable edge on the tone's crest (edge_crest) | largest terminal pair | 1.9482 V (MBX's Vgs, ss_cold, VDDB 1.92) | 1.95 V | 1.8 mV |
| pre-driver thick enable inverters | largest terminal pair | 2.01 V (MPK) | 5.0 V | 2.99 V |
| reference (pa_ref), every MOS thin-oxide | largest terminal pair | 1.942 V (MDVG1's Vgd with EN low, ss_hot and ff_hot, VDDB 1.92) | 1.95 V | 8 mV |
| the same after a 100 ns enable (bias_pulse) | largest terminal pair | 1.9465 V (MPCB's Vds during the kick, ss_cold, VDDB 1.92) | 1.95 V | 3.5 mV |
| the same with every enable edge on the tone's crest (edge_crest) | largest terminal pair | 1.9486 V (MI2N's Vds as BIAS_OK falls on the crest, ff_cold, VDDB 1.92) | 1.95 V | 1.4 mV |
| pa_boost, every device thick-oxide, and its MIMs | largest terminal pair | 3.96 V (MDP1's Vgs, ff_cold, VDDB 1.92) | 5.0 V | 1.04 V |
| pa_boost in its own bench (ramp, disable, re-enable, stopped clock, VDDPA ramp) | largest terminal pair | 3.90 V (ff_cold, CI, boost) | 5.0 V | 1.10 V |
| pa_ctrl's output buffers and its input on BIAS_OK | not in a row | onoff: DRV_EN's buffer 1.977 V (ss_cold, VDDB 1.92), BIAS_EN's 1.944 V; pa_boost's BIAS_OK at pa_ctrl's input 2.10 V (ss_cold, VDDB 1.92); edge_crest, edges on the tone's crest: a buf_2 on DRV_EN 1.9944 V (tt), on BIAS_EN 1.9517 V (ss_cold) | 1.95 V | over (signoff/pending) |

VG2 now stands 0.38-0.43 V above VDDPA, where the previous design held it at 0.99 VDDPA. M2's
drain-gate peak is 1.1 V lower than it was then. X stands higher with VG2, and M1's worst peak
rose by 0.2 V. The pump's peak is MDP1's gate at the disable edge, where the discharge level
shifter is kicked under VSS.

The thin devices on VDDB have the least margin, because VDDB at 1.92 V with the 20 mV tone on top
already puts 1.94 V across any device that spans it. With an enable edge on the tone's crest the
pre-driver's worst is 1.8 mV from the rating, MBX's gate BENB kicked as BIAS_EN's rise reaches its
inverter, and the reference's is 1.4 mV from it, MI2N as BIAS_OK's fall kicks the reference's
BIAS_OK output over VDDB (edge_crest). Both pins' edges kick what they drive directly. ENB, the
thick inverter's output on DRV_EN and MNDUM's gate, carries a 0.8 pF MIM, so that DRV_EN's rise
moves it by under 3 mV. MPOFF and MPOFM take BIAS_EN behind BENB's RC, since the pin itself
undershoots VSS by ~11 mV at its rise (doc/notes/predrv-enable-crest.md). After a 100 ns enable the
pre-driver's worst is 4 mV from the rating, where MPOFM holds PM at VDDB as BIAS_EN falls. While
off, the pre-driver holds its error amplifier's sources on VSS, so that a disable before the
regulator has started finds them held (copies of bias_pulse with 20 ns to 800 ns enables,
transistors, core extracted, at ss_cold and ff_cold with VDDB 1.92, gave 1.941-1.946 V,
doc/notes/predrv-short-enable.md). The reference's worst is 8 mV from the rating, where MDVG1 holds
VG1 at VSS under ENB at VDDB while EN is low. That figure is the rails and the tone alone, and no
reference device goes higher at the enable edges. After a 100 ns enable the reference's worst is
3.5 mV from the rating, MPCB's Vds while the kick runs. With BIAS_EN low every node of the
reference is held, the PMOS mirror's gates and drains on VDDB and the NMOS gate lines, VG1 and the
NMOS cascodes' sources on VSS. NB2's hold is a 0.42/1 keeper and VCN's switch is 0.42/1, so the
core cannot stay on after a disable in mid-kick, and NB2 does not dip under VSS as VCN falls
(copies of bias_pulse with 20 ns to 1.5 us enables gave 1.9418-1.9465 V, transistors, core
extracted, `signoff sim` on 0652cc5 at ss_cold, ff_cold and tt with VDDB 1.92,
doc/notes/pa_ref-latch-after-disable.md). The reference's switches, the pre-driver's BENB inverter
and its MPOFF and MPOFM take BIAS_EN through an RC of 2-3 ns (BEN and BJ), since a logic buffer's
100 ps edges overshoot the rails by 20-40 mV. The drawn reference also parts every weakly held
switching net and BIAS_OK from its neighbours with VSS shields (doc/notes/pa_ref-enable-stress.md).
No row judges pa_ctrl's buffers. In the onoff runs, DRV_EN's buffer and pa_ctrl's input on
pa_boost's BIAS_OK go over 1.95 V at their edges, and in edge_crest BIAS_EN's buffer does too, with
its rise on the crest (1.952 V); all are listed in signoff/pending.

The pump's bench has the row boost_stress, and onoff_stop at ff_hot has rows of its own, where CLK
stops with EN high and EN then falls for 2 us (rows stop_m1, stop_m2, stop_boost, and stop_vg2,
which holds VG2 under its on level). Their figures are in the results table. There, READY fell
0.46 us after the clock stopped, and VBST and VG2 stood at VDDPA (1.920 V) at the end of the 2 us
with EN low, and VG2 rose 0.029 mV over its on-window peak, against the 10 mV row (stop sim).

## Rail sidebands and the clock spur

The specification judges a 20 mV tone at 20 MHz on VDDB, and the transistors meet it by 12 dB or
more (-57.5 dBc at worst, ss_hot with VDDB 1.62 V, CI, core extracted). That is about
6 dB above the previous design's worst. The new driving stage draws more current from VDR, and
VDR's rejection of the tone falls with that current (27.6 dB at ss_hot in CI, against 31.7 dB before,
doc/notes/predrv-output-stage.md, and 26.1 dB at worst against its 26 dB row).

A tone on VDDB reaches the output almost entirely through the pre-driver's rail VDR, and mostly
as phase. The regulator's target follows VDDB's DC by design (VDR is 0.875 VDDB), and its two RC
sections at about 2 MHz cut the tone only above that, so tones below about 1 MHz are the ones to
watch. For a 20 mV tone below 100 kHz the model gives -31.3 to -37.5 dBc (ss_cold worst), and
-38.5 to -42.6 dBc at 1 MHz (spectra). At 1 MHz the transistors agree with it, since tone-check
gives -41.6 dBc at ss_hot with VDDB 1.62 V (nearly all phase) against the model's -42.6 dBc. At
20 MHz the model reads -61.6 to -64.5 dBc where the transistors read -57.5 dBc at worst (CI). An
integrator who shares VDDB with logic should keep its ripple below 1 MHz under about 5 mV (-43 dBc
in the model at ss_cold). VG1 rejects VDDB through the reference's cascodes (33.2 dB at worst, DC
to 20 MHz, full run, psrr). The psrr bench is an .ac run, so it reads VG2 at its unpumped
operating point, where it gave 54-57 dB
(boost note).

A tone on VDDPA acts on the drain directly. The output's amplitude follows the load line, and VG2
now follows VDDPA through VXT (0.35 VDDPA) and the pump, which runs from VDDPA. No row judges
VDDPA's ripple. The model gives -42.4 to -44.3 dBc for a 20 mV tone at every frequency up to
100 MHz, nearly all of it through the drain supply itself (spectra; VG2's path, read on its
unpumped leg, is -52 dBc at worst, ff_hot at 100 kHz). An integrator who shares VDDPA with a noisy
supply should keep its ripple near 10 mV or less.

The pump's clock makes a spur at 32 MHz from the carrier. It is -71.4 dBc at worst (ff_cold,
VDDB 1.92 V) and -89.1 dBc at tt, against the -60 dBc row (CI, pa). The pump runs from
VDDPA alone, and only the clock's edges cross from VDDB.

![model: worse sideband against the tone's frequency, 20 mV on VDDB and on VDDPA](model_sidebands.png)

The plot is the model's, from the spectra run.

## Pout and PAE against supply and temperature

![model: Pout and PAE against VDDPA at each corner, Pout against temperature](model_pout_pae.png)

This plot also comes from the spectra run (the model, 14.99 dBm at tt). The transistors give
the figures below (full run, core extracted, pa bench). From VDDB
1.62 to 1.92 V at the same corner the output rises by 0.35-0.53 dB with the pre-driver's swing,
and the PAE falls by 0.8-2.3 points, because the pre-driver's power rises faster than the output.

| corner | VDDPA | Pout, VDDB 1.62 / 1.92 V | PAE, VDDB 1.62 / 1.92 V |
|---|---|---|---|
| tt | 1.80 V | 14.70 / 15.10 dBm | 35.6 / 33.5% |
| ss_cold | 1.62 V | 13.91 / 14.40 dBm | 34.7 / 32.4% |
| ss_hot | 1.62 V | 13.07 / 13.57 dBm | 29.9 / 28.1% |
| ff_cold | 1.92 V | 15.75 / 16.10 dBm | 39.6 / 37.9% |
| ff_hot | 1.92 V | 14.73 / 15.26 dBm | 33.4 / 32.6% |

The range crossings (`make crossings`, doc/crossings.md, outside CI, pa bench at 8 ps steps) give
Pout 13.18 dBm at worst (ss, 85 C, low R and C) and PAE 29.1% at worst (ff, 85 C, VDDPA 1.62 V,
VDDB 1.92 V), where the previous design gave 10.14 dBm and 23.9%.

### The model

The model (model/pamodel.py) builds the output's fundamental from three blocks. The drain gives
the load line g (VDDPA - V_k). The drive gives G1's amplitude and phase against VDDB, through
VDR. The reference and the pump give VG1 against VDDB and temperature, and VG2 as the line
vg2_0 + r2 VDDPA. Both terms of VG2's line come from two reference runs at the corner, at two
VDDPA levels with the pump running, each read over eight clock periods. A log-slope s couples
the drive to the output, and two more terms couple VG1 and VG2. Every parameter is fitted at the
corner from block runs (model/blocks.py). These are the reference with its real loads at three
VDDB points, a second VDDPA point and three temperatures, and the pre-driver driving pa_pcell
into pa_load, with the reference's outputs as bench sources, stepped through three VDDPA points,
a VG1 and a VG2 step, and run at three VDDB points. The same bench then runs benches/pa.sp at
the corner and compares. Over the five corners the model's Pout lies within 0.04 dB of the
transistors' (row model_pout, 0.5 dB).

Model and transistors at the five corners, each at its own rails (full run, model bench, core
extracted):

| corner | Pout, model | Pout, transistors | g | V_k | s (dB/dB) | sideband at 20 MHz, model | sideband, transistors (pa) |
|---|---|---|---|---|---|---|---|
| tt | 14.99 dBm | 14.96 dBm | 1.003 | 0.03 V | 0.24 | -63.8 dBc | -63.7 dBc |
| ss_cold | 13.93 dBm | 13.91 dBm | 0.913 | -0.10 V | 0.24 | -61.6 dBc | -57.9 dBc |
| ss_hot | 13.08 dBm | 13.06 dBm | 0.857 | -0.04 V | 0.30 | -62.9 dBc | -57.1 dBc |
| ff_cold | 16.14 dBm | 16.10 dBm | 1.079 | 0.04 V | 0.20 | -63.9 dBc | -68.7 dBc |
| ff_hot | 15.29 dBm | 15.26 dBm | 0.988 | 0.06 V | 0.32 | -64.5 dBc | -65.8 dBc |

The fitted knee V_k now lies within 0.1 V of 0 V at every corner, where the previous design's
fits gave 0.26-0.41 V, and the output moves by only 0.2-0.3 dB per dB of G1's swing. The model's
sideband at 20 MHz agrees with the transistors' at tt but reads up to 5.8 dB low at ss and up to
4.8 dB high at ff_cold, so the model is a guide to which block carries a sideband and not a
substitute for the pa bench.

The model's rail transfer (.ac) and its noise densities (.noise) are read at an operating point,
where a pump does not pump. VG1's and VDR's are those of the running circuit, but VG2's are
those of its unpumped leg (VG2 near 1.3 V at tt, against 2.2 V pumped, with no current in the
replica). What the model says about VG2's share of a sideband or of the noise is therefore an
estimate.

## Noise (an estimate)

ngspice has no periodic noise analysis and its devices are silent in transient. The noise below
is therefore an estimate. It takes the .noise densities of VG1, VG2 and VDR at the bias point
(default solver, the kit's res_high_po making its thermal noise, tests/test_kit_noise.py) and
turns them into the output's phase and amplitude noise by the model's slopes. VG2's density is
its unpumped leg's, as above.

| quantity | worst corner | range over the five corners | source, run |
|---|---|---|---|
| phase noise at 1 MHz offset | -134.0 dBc/Hz (ss_cold) | -134.0 to -136.6 dBc/Hz | estimate, model, full run |
| amplitude noise at 1 MHz offset | -152.6 dBc/Hz (ss_hot) | -152.6 to -158.9 dBc/Hz | estimate, model, full run |

The other offsets come from the spectra run. Its worst phase noise is -112.2 dBc/Hz at 1 kHz
and -127.7 at 100 kHz (both ss_cold), and -155.3 at 10 MHz (tt_cold).

The estimate leaves out the chain's own switching noise, the pump's clock and the carrier
source's noise. VDR's noise dominated in the previous design, through the chain's phase slope.

![estimate of the output phase noise from .noise, through the model](model_noise.png)

The plot comes from the same spectra run.

## The coils the integrator supplies

The kit has no inductor model, so every coil is a lumped L with a series R that gives Q 15 at the
frequency where it works (cells/pa_coil.spice). The design needs coils of at least this Q. The
loss is each coil's mean power over the pa bench's window, DC included (transistors, core
extracted, full run, pa).

| coil | L | works at | series R | where | loss at tt (VDDB 1.8 V) | loss over the corners and VDDB ends |
|---|---|---|---|---|---|---|
| LX | 0.519 nH | 4.8 GHz | 1.04 ohm | D to P (the 2f0 tank with the drain capacitance) | 3.65 mW | 2.03-5.65 mW |
| L3 | 2.18 nH | 7.2 GHz | 6.58 ohm | 3f0 trap at D, with C3 | 0.49 mW | 0.42-0.88 mW |
| L1 | 0.853 nH | 4.8 GHz | 1.72 ohm | P to N (the feed, and with L2 and C2 the 2f0 short at P) | 4.88 mW | 2.58-7.79 mW |
| L2 | 0.805 nH | 2.4 GHz | 0.81 ohm | N to VDDPA, in parallel with C2 3.32 pF (the feed, and the match's shunt L at f0) | 5.77 mW | 3.94-7.42 mW |
| LS | 5.9 nH | 2.4 GHz | 5.93 ohm | input match, RFIN side to IN | 0.15 mW | 0.14-0.17 mW |

L2 is rated at 2.4 GHz rather than 2f0, because it carries the feed's DC and the match's f0
current, which the L2 and C2 tank raises by about 2.5 times, while C2 takes most of the 2f0
current. A coil of Q 15 at 4.8 GHz in its place would add about 0.5 dB to the network's loss. The
drain's DC current flows through LX, L1 and L2 (3.6 ohm in all, as pa_coil keeps its R at DC).

## The control logic, pa_ctrl

pa_ctrl is SystemVerilog (rtl/pa_ctrl.sv). In the analog runs it is simulated through d_cosim
with transistor output buffers on VDDB. Its self-checking bench runs in both Icarus and
Verilator around a cycle-level reference model, and a reset test in Icarus fails on any unknown
output. It is taken through the kit's stock OpenROAD flow on sky130hd at the slow and fast
corners with a 5% derate.

The logic bench runs the same random stimulus in both simulators: four seeds of 50,000 cycles
each of EN, RST_N and BIAS_OK changing at random points of the cycle, then directed cases (a
stopped clock before EN falls, the minimum off time, BIAS_OK lost and regained while BIAS_EN is
high). A cycle model in the bench keeps every state the design may be in where an input changes
within 500 ps of a clock edge, and every sample must match one of them.

| check | result | source, run |
|---|---|---|
| random and directed bench, Icarus and Verilator | 0 failures in 204,394 samples in each | RTL, logic |
| reset test, Icarus | 0 unknown outputs in 1360 samples | RTL, logic |
| the planted off-time fault (tests/faults/ctrl_off_min_short.patch) | 1789 failures, before READY took BIAS_OK as it comes | RTL, logic, on a patched copy |
| pa_ctrl in ngspice through d_cosim with its VDDB buffers | every sequencing check passes; DRV_EN 1.25 us after BIAS_EN, and 1.30 us after BIAS_OK returns | RTL in ngspice, full run (ctrl_cosim at tt) |

The flow (flow/run.sh, OpenROAD 26Q2) places and routes pa_ctrl on a 60 x 60 um die, with 42% of
the core in use after clock tree synthesis. Timing is taken from the routed database, one Liberty
corner at a time, with the SDC's 5% derate on cells and nets, early and late.

| corner (sky130_fd_sc_hd Liberty) | setup slack | hold slack | source, run |
|---|---|---|---|
| slow, ss_n40C_1v60 | 3.35 ns | 0.642 ns | routed layout, flow |
| fast, ff_n40C_1v95 | 4.45 ns | 0.157 ns | routed layout, flow |
| routing DRC and antenna violations | 0 | | routed layout, flow |

READY now takes BIAS_OK as it comes, so BIAS_OK reaches READY through one AND gate and two
buffers with no flop (1.01 ns at the slow corner). The SDC bounds every other path from an
asynchronous input at 5 ns to its first flop; this one ends at an output with 10 ns of output
delay, so it is bounded at 15 ns, which leaves it the same 5 ns inside the block. It is the worst
setup path at the slow corner. Both corners are
timed on the one SPEF that the flow extracts with nominal RC, with the 5% net derate in place of
max and min RC. The asynchronous clear from EN and RST_N to the enables is not timed by OpenSTA
(its clear-to-output arcs are off), so it rests on the simulations. Both are listed in
signoff/pending. The kit's LVS through the flow fails as
installed and was not run.

![routed layout of pa_ctrl, sky130hd](pa_ctrl_layout.png)

The picture is from the flow's final GDS (`make flow-plot`).

## Layout

![layout of pa_ref, drawn by layout/core.py](pa_ref_layout.png)

pa_ref as drawn by layout/core.py (`make layout-plot`). pa_pcell and pa_decap are drawn by the
same script. pa_pcell's drain now rises to met4 between X's met3 columns on narrow met2 straps,
which brought its drain capacitance from 1.09-1.17 pF down to 1.02-1.06 pF (pa_pcell run,
doc/notes/pa_pcell-layout-drain-cap.md). npc reaches 0.1 um past every poly contact of the three
drawn blocks (the kit's licon.15), which tests/test_layout_npc.py checks on the drawing. pa_boost,
pa_predrv, pa_inmatch and pa_load are not drawn and carry estimated wire loads.

## Known limits

- The drain impedance at 2f0 and 3f0 misses its targets (3 Ropt and 0.1 Ropt). With the drawn
  cell's drain capacitance and Q-15 coils, neither can be met alongside the other within the
  1.0 dB loss budget (doc/notes/load-merged-feed.md).
- pa_pcell's drain capacitance is 1.02-1.06 pF against 0.92 pF. The li columns of its finger
  pitch alone hold it above 0.92 pF, and pa_load is tuned for the drawn cell.
- The bias rejection of VDDB (stretch) is 33.2 dB at worst against 40 dB.
- The worst mismatch sample at ss, 85 C gives 13.01 dBm, 0.01 dB over its row (CI). Each
  instance's draw follows the netlist's order, so that figure moves by a few hundredths of a dB
  whenever devices are added (doc/notes/pout-mc-ss-hot.md).
- The thin devices on VDDB keep 1.8 mV (pre-driver) and 1.4 mV (reference) of margin at VDDB
  1.92 V with an enable edge on the tone's crest, 4 mV (pre-driver) and 3.5 mV (reference) after
  a 100 ns enable, and 8 mV otherwise. pa_ctrl's DRV_EN buffer and its input on BIAS_OK go over
  1.95 V at their edges, and BIAS_EN's buffer does too with its rise on the crest (1.952 V)
  (signoff/pending).
- Rail tones of 20 mV on VDDB below about 1 MHz give sidebands above -45 dBc (-41.6 dBc at
  1 MHz, tone-check). The specification's row is at 20 MHz.
- The model's spectra, the tone check and the range crossings (doc/crossings.md) were run before
  the revisions of the reference and the pre-driver for their enable stress, and not since.
- signoff/pending lists every open row and find.
