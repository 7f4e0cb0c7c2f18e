# mastcascode: 2.4 GHz cascode inverse class-F power amplifier, SKY130 hard IP

mastcascode is the transmit power amplifier of a short-range 2.4 GHz radio on SKY130. It takes
a 0 dBm carrier from a 50 ohm source and drives a 50 ohm load through an inverse class-F load
network, from a PA rail VDDPA and a bias and driver rail VDDB that it shares with the
transceiver's logic. A thick-oxide cascode sits over a thin input device, so the drain can swing
to about pi times the supply while every thin device stays within 1.95 V. The gate biases come
from an on-chip beta-multiplier reference that rejects VDDB, and the pre-driver runs from its
own regulated rail VDR. A small controller, pa_ctrl, sequences the bias and the driver from EN.

It meets its efficiency, stress, sideband, settling and DC power rows at every corner. It does not
yet meet its output power at the slow corners (10.55 dBm at worst against 13 dBm, full run, core
extracted), nor the 2f0 and 3f0 drain impedance targets. The results table below shows every row with its status.

```
 VDDB 1.62-1.92 V (shared with logic)                                    VDDPA 1.62-1.92 V
   |                 |                                 |                       |
RFIN--[pa_inmatch]--IN--[pa_predrv]--DRV--Cc--+--G1    |         +-------------+--------------+
 50 ohm  L-match,       self-biased stage    |   |     |         | pa_load: LF feed at P, LX |
 0 dBm   DC block,      and driving stage    Rg  M1 nfet_01v8     | from D to P, 2f0 trap at  |
         shunt R        on VDR; VDR from a   |   |X              | P (2f0 open at D), 3f0    |
                        pfet-pass regulator VG1  M2 nfet_g5v0d10v5| trap at D, CS/CO to 50    |--RFOUT
                        ^DRV_EN ^BIAS_EN          D--------------+---------------------------+
                        |       |         [pa_pcell]   |VG1 |VG2
 EN, CLK, RST_N--[pa_ctrl]--+---+--BIAS_EN--[pa_ref: beta multiplier, start-up, BIAS_OK, VG1, VG2, DBIAS]
         READY<--'  ^--BIAS_OK----------------'      [pa_decap: VG1, VG2, VDDB MIMs; VDR MOS decap]
```

## Where the figures come from

Each figure names its source and the run that made it.

| name | what ran | netlist |
|---|---|---|
| full run | `signoff run signoff/pa.toml` as CI runs it on a clean clone: every bench at the five locked corners (tt; ss and ff at -40 and 85 C with both rails at 1.62 or 1.92 V), VDDB at both ends of its range, and the fixed-seed mismatch samples | transistors: pa_pcell, pa_ref and pa_decap extracted from their layout (Magic, C only), the rest schematic with estimated wire loads |
| spectra | `make spectra`: the model bench at seven corners (the five above, and tt at -40 and 85 C), then model/spectra.py | the model, fitted from block runs on the same netlists |
| logic | the command bench `logic` (Icarus and Verilator) | RTL |
| flow | the command bench `flow`: pa_ctrl through the stock OpenROAD flow on sky130hd | routed layout |
| make | `make`: the pa bench at tt with VDDB 1.8 V | transistors, as the full run |
| tone-check | `make tone-check`: the pa bench with VDDB's tone at 1 MHz, ss_hot, VDDB 1.62 V | transistors, as the full run |

The results table and the other full-run figures come from CI's run on a clean clone of the
commit that added this datasheet; the commits after it changed documents and comments only. The model's bench runs
there at the five locked corners, and the spectra run adds tt at -40 and 85 C.

## Pins

| pin | direction | min (V) | max (V) | notes |
|---|---|---|---|---|
| RFIN | input | -0.7 | 0.7 | 0 dBm carrier from 50 ohm (0.63 V peak EMF); AC-coupled inside, so any DC is blocked |
| RFOUT | output | -1.7 | 1.7 | into 50 ohm, DC-blocked inside; 1.6 V peak at 14 dBm |
| VDDPA | supply | 1.62 | 1.92 | drain feed through LF; the VG2 divider |
| VDDB | supply | 1.62 | 1.92 | pre-driver, reference, pa_ctrl; may carry the logic's ripple |
| VSS | ground | 0 | 0 | one ground and substrate tie |
| EN | input | 0 | VDDB | asynchronous, 1 = on |
| CLK | input | 0 | VDDB | 32 MHz logic clock |
| RST_N | input | 0 | VDDB | asynchronous assert, synchronous release |
| READY | output | 0 | VDDB | 1 while the bias is good and the driver runs |

The extremes of RFIN and RFOUT are the carrier's swing at the rated drive and load. Neither pin
was run beyond them.

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDDPA | 1.62 V | 1.80 V | 1.92 V |
| VDDB | 1.62 V | 1.80 V | 1.92 V |
| ambient | -40 C | 25 C | 85 C |
| carrier | 2.4 GHz, 0 dBm available from 50 ohm | | |
| load | 50 ohm | | |
| tone on VDDB (the logic's ripple), rated | | | 20 mV at 20 MHz |
| CLK | | 32 MHz | |

## Electrical characteristics

The table gives every row of the specification and the project's own rows, its least, typical
and largest value over the corners, VDDB ends and mismatch samples that were run, where the
worst lies and its status. Misses are shown as misses. The typical column is the tt corner at
VDDB 1.62 and 1.92 V where there are two values.

<!-- results begin -->
Generated by design/datasheet_tables.py from the runs named in the last column; do not edit.

| row | limit | min | typ (tt) | max | worst at | status | source, run |
|---|---|---|---|---|---|---|---|
| pout | >= 13 dBm | 10.55 | 12.96 / 13.47 | 14.38 | ss_hot vddb=1.62 | **missed** (pending) | transistors: core extracted, rest schematic; full run |
| pae | >= 25 % | 25.09 | 34.91 / 32.67 | 36.8 | ss_hot vddb=1.92 | met | transistors: core extracted, rest schematic; full run |
| m1_vds | <= 1.95 V | 1.08 | 1.415 / 1.417 | 1.539 | ff_hot vddb=1.92 | met | transistors: core extracted, rest schematic; full run |
| m1_vgs | <= 1.95 V | 1.17 | 1.349 / 1.444 | 1.534 | ss_cold vddb=1.92 | met | transistors: core extracted, rest schematic; full run |
| m1_vgd | <= 1.95 V | 1.268 | 1.384 / 1.395 | 1.531 | ff_hot vddb=1.62 | met | transistors: core extracted, rest schematic; full run |
| m2_vdg | <= 5 V | 2.756 | 3.59 / 3.584 | 4.111 | ff_cold vddb=1.62 | met | transistors: core extracted, rest schematic; full run |
| ref_settle | <= 2 us | 1.194 | 1.508 / 1.379 | 1.823 | ss_cold vddb=1.62 | met | transistors: core extracted, rest schematic; full run |
| sideband | <= -45 dBc | -71.41 | -66.41 / -69.35 | -62.99 | ss_hot vddb=1.62 | met | transistors: core extracted, rest schematic; full run |
| pdc_tt | <= 140 mW | 60.5 | 60.5 | 60.5 | tt | met | transistors: core extracted, rest schematic; full run |
| s11 | <= -10 dB | -23.55 | -17.97 | -14.39 | ss_hot | met (stretch) | transistors: core extracted, rest schematic; full run |
| psrr | >= 40 dB | 32.58 | 33.18 / 33.29 | 33.99 | ff_hot vddb=1.62 | missed (stretch) | transistors: core extracted, rest schematic; full run |
| function_tt | >= 13 dBm | 13.31 | 13.31 | 13.31 | tt | met | transistors: core extracted, rest schematic; full run |
| function | >= 13 dBm | 10.52 | 12.96 / 13.46 | 14.39 | ss_hot vddb=1.62 | **missed** (pending) | transistors: core extracted, rest schematic; full run |
| ref_loop | >= 3 dB | 7.497 | 7.769 / 7.832 | 8.044 | ff_hot vddb=1.62 | met | transistors: core extracted, rest schematic; full run |
| drv_loop | >= 45 deg | 88.38 | 94.25 / 96.16 | 99.82 | ss_cold vddb=1.62 | met | transistors: core extracted, rest schematic; full run |
| ref_settle_mc | <= 2 us | 1.188 | - | 1.871 | ss_cold vddb=1.62 sample 1 | met | transistors: core extracted, rest schematic; full run |
| pout_mc | >= 13 dBm | 10.41 | - | 11.85 | ss_hot sample 5 | **missed** (pending) | transistors: core extracted, rest schematic; full run |
| pae_mc | >= 25 % | 25.52 | - | 32.67 | ss_hot sample 5 | met | transistors: core extracted, rest schematic; full run |
| model_pout | <= 0.5 dB | 0.0137 | 0.0137 | 0.0664 | ss_cold | met | model against the transistors; full run |
| logic_bench | <= 0 | 0 | 0 | 0 | tt | met | RTL (Icarus, Verilator); full run |
| logic_reset | <= 0 | 0 | 0 | 0 | tt | met | RTL (Icarus, Verilator); full run |
| flow_setup | >= 0 ns | 4.268 | 4.268 | 4.268 | tt | met | routed layout (OpenROAD, sky130hd); full run |
| flow_hold | >= 0 ns | 0.1563 | 0.1563 | 0.1563 | tt | met | routed layout (OpenROAD, sky130hd); full run |
| flow_drc | <= 0 | 0 | 0 | 0 | tt | met | routed layout (OpenROAD, sky130hd); full run |
| mim_stress | <= 5 V | 3.069 | 4.222 / 4.165 | 4.726 | ff_cold vddb=1.92 | met | transistors: core extracted, rest schematic; full run |
| load_f0_angle | -15 to 15 deg | -12.29 | -1.963 | 10.17 | ss_cold | met | transistors: core extracted, rest schematic; full run |
| load_2f0_open | >= 3 | 1.467 | 2.066 | 2.066 | ss_hot | **missed** (pending) | transistors: core extracted, rest schematic; full run |
| load_3f0_short | <= 0.1 | 0.151 | 0.151 | 0.226 | ff_hot | **missed** (pending) | transistors: core extracted, rest schematic; full run |
| predrv_dtau | -20 to 20 ps/V | -2.005 | 1.76 / 1.275 | 2.037 | ff_hot vddb=1.62 | met | transistors: core extracted, rest schematic; full run |
| vdr_reject | >= 26 dB | 27.51 | 31.15 / 30.4 | 33.33 | ff_hot vddb=1.92 | met | transistors: core extracted, rest schematic; full run |
| reg_loop | >= 45 deg | 59.26 | 62.73 / 64.21 | 66.9 | ff_hot vddb=1.62 | met | transistors: core extracted, rest schematic; full run |
| predrv_stress | <= 1.95 V | 1.641 | 1.642 / 1.945 | 1.946 | ss_cold vddb=1.92 | met | transistors: core extracted, rest schematic; full run |
| drv_loop_nyquist | 0 to 0 | 0 | 0 / 0 | 0 | tt vddb=1.62 | met | transistors: core extracted, rest schematic; full run |
| ctrl_sequence | <= 0 | 0 | 0 | 0 | tt | met | RTL in ngspice (d_cosim); full run |
<!-- results end -->

Figures from other runs:

| quantity | value | source, run |
|---|---|---|
| Pout, PAE at tt, VDDPA = VDDB = 1.8 V | 13.31 dBm, 33.8% | transistors, make |
| total DC power at tt, VDDB 1.8 V | 60.5 mW | transistors, make |
| output with EN low, below the on-state output | 88.9 dB or more | transistors, full run (onoff) |
| VDDPA current with EN low | 26-41 uA | transistors, full run (onoff) |
| VDDB current with EN low, before the first enable | 0.04 uA | transistors, full run (onoff) |
| VDDB current 150-250 ns after EN falls | 6.5-16.5 uA at VDDB 1.92 V; up to 143 uA at VDDB 1.62 V (ss) | transistors, full run (onoff) |
| drain network loss at f0, tt | 1.44 dB | transistors, full run (pa) |
| pa_pcell's drain capacitance (its own row, bar 0.92 pF) | 1.09-1.17 pF, **missed** (pending) | extracted layout, `signoff run signoff/pa_pcell.toml` |

The VDDPA current with EN low flows in the balancing dividers of the two trap capacitors. The
VDDB current just after EN falls comes from the regulator's pass gate, which turns off slowly at
the slow corners (listed as the find pass-gate-turn-off in signoff/pending).

## Enable timing

pa_ctrl raises BIAS_EN once EN has passed its two-flop synchroniser and BIAS_EN has been low for
at least 32 cycles (1.0 us at 32 MHz). DRV_EN follows 40 cycles (1.25 us) after BIAS_EN, and
only while the synchronised BIAS_OK is high. If BIAS_OK falls while BIAS_EN is high, DRV_EN
drops on the next edge and rises again only 40 cycles after BIAS_OK has returned. EN low or RST_N
low clears both enables at once, without a clock edge, so a stopped clock cannot keep the PA
transmitting. READY is DRV_EN and the synchronised BIAS_OK.

| event | time | source, run |
|---|---|---|
| EN high to BIAS_EN high | 2-3 cycles (the synchroniser), once BIAS_EN has been low 32 cycles | RTL, logic |
| BIAS_EN to DRV_EN | 40 cycles, 1.25 us | RTL, logic |
| reference settled to 1% after a 1 us ramp or a re-enable | 1.82 us worst, 1.87 us in 80 mismatch samples | transistors, full run (startup) |
| output within its final power after DRV_EN | ~250 ns (1.3 dB at 230 ns, tt) | transistors, onoff |
| EN low to enables low | no clock needed | RTL, logic; transistors, onoff |

In the onoff bench, EN rises at 1.0 us, DRV_EN rises at about 2.44 us, and the output is judged
from 2.80 us.

## Stress margins

Peaks are taken over the whole onoff run: enable, running with the 20 mV tone on VDDB, and
disable, at every corner and both VDDB ends (transistors, full run).

| device class | quantity | worst peak | rating | margin |
|---|---|---|---|---|
| M1, nfet_01v8 (thin) | abs Vds, Vgs, Vgd | 1.54 V | 1.95 V | 0.41 V |
| M2, nfet_g5v0d10v5 (thick) | drain-gate | 4.11 V | 5.0 V | 0.89 V |
| cap_mim_m3_1 under the drain swing and Cc | across the plates | 4.73 V | 5.0 V | 0.27 V |
| pre-driver thin devices and VDR's MOS decap | largest terminal pair | 1.946 V | 1.95 V | 4 mV |
| pre-driver thick enable inverters | largest terminal pair | 2.01 V | 5.0 V | 2.99 V |
| reference and pa_ctrl's output buffers | not measured device by device | their nodes lie between VSS and VDDB or VDDPA | 1.95 V | - |

The pre-driver's 4 mV is the thinnest margin. It is the gate of MBX, the switch that pulls the
pre-driver's bias mirror down when BIAS_EN is low, at ss_cold with VDDB at 1.92 V: its gate
follows BIAS_EN's inverse on VDDB, with the tone and the edge's overshoot on top.

## Rail sidebands

The specification judges a 20 mV tone at 20 MHz on VDDB, and the transistors meet it by 18 dB or
more (-63.0 dBc at worst, full run). The model (spectra) spreads this over tone frequencies from
10 kHz to 100 MHz, for tones of 5, 20 and 100 mV on each rail. Its terms tell which block
carries a sideband, and doc/model_spectra.md gives the tables.

A tone on VDDB reaches the output almost entirely through the pre-driver's rail VDR. The chain
then moves G1's phase by 60-80 degrees per volt of VDR and its amplitude by 0.15-0.4 per volt,
so most of the sideband is phase. The regulator's target follows VDDB's DC by design (VDR is
0.875 VDDB), and its two RC sections at about 2 MHz cut the tone only above that. A 20 mV tone
below about 1 MHz therefore gives -37.6 to -40.4 dBc, above the -45 dBc that the 20 MHz row allows.
The transistors agree at 1 MHz: the pa bench with the tone moved to 1 MHz gives -44.9 dBc at
ss_hot with VDDB 1.62 V, where the model gives -45.6 dBc (`make tone-check`, transistors, core
extracted). Above about 3 MHz the sideband stays under -55 dBc. At 20 MHz the model gives -69 to -70 dBc
against the transistors' -63 to -68 (full run), so the model reads 2-6 dB low there. VDR's
rejection in the model's .ac run is within 1.5 dB of the running chain's (the pa bench's
vdr_reject at tt and ss_hot), so most of the gap lies in what the model leaves out, for example
a chain whose slope at 20 MHz is not its DC slope. This has not been resolved. The bias nodes
VG1 and VG2 add less than -70 dBc at any frequency, because the reference's cascodes reject
VDDB.

A tone on VDDPA acts on the drain directly. The output's amplitude follows the load line,
V_out = g (VDDPA - V_k), and VG2 follows VDDPA through its divider, so a 20 mV tone gives
about -40 to -46 dBc at every frequency up to 100 MHz (model, spectra run), almost all of it
amplitude. No row judges VDDPA's ripple. An integrator who shares VDDPA with a noisy supply
should keep its ripple under about 10 mV for -46 dBc or better.

![model: worse sideband against the tone's frequency, 20 mV on VDDB and on VDDPA](model_sidebands.png)

The plot is the model's (spectra run).

## Pout and PAE against supply and temperature

![model: Pout and PAE against VDDPA at each corner, Pout against temperature](model_pout_pae.png)

The model's Pout and PAE come from the spectra run. The output power rises by about 1.4 dB from
VDDPA 1.62 to 1.92 V at every corner, and falls by about 1 dB from -40 to 85 C at equal rails.
The PAE falls below 25% only at ff, 85 C with VDDPA at 1.62 V and VDDB at 1.92 V (24.0%, model).
The transistors give 23.9% at that point (the crossing x_ff_hot_low, doc/crossings.md), a point
that the locked corners do not reach. It is listed as the find crossing-pae.

### The model

The model (model/pamodel.py) builds the output's fundamental from three blocks. The drain gives
the load line g (VDDPA - V_k). The drive gives G1's amplitude and phase against VDDB, through
VDR. The reference gives VG1 against VDDB and temperature, and VG2 as a fixed share of VDDPA. A
log-slope s couples the drive to the output, and two more terms couple VG1 and VG2. Every
parameter is fitted at the corner from block runs (model/blocks.py). These are the reference
with its real loads at three VDDB points and three temperatures, and the pre-driver driving
pa_pcell into pa_load, with the reference's outputs as bench sources, stepped through three VDDPA
points, a VG1 and a VG2 step, and run at three VDDB points. The same bench then runs benches/pa.sp
at the corner and compares. Over the seven corners of the spectra run the model's Pout lies
within 0.07 dB of the transistors' (row model_pout, 0.5 dB).

Model and transistors at three of the corners (spectra run; the transistors' figure is the pa
bench's, core extracted):

| corner | Pout, model | Pout, transistors | g | V_k | s (dB/dB) |
|---|---|---|---|---|---|
| tt | 13.33 dBm | 13.31 dBm | 0.987 | 0.31 V | 0.27 |
| ss_hot | 10.60 dBm | 10.55 dBm | 0.881 | 0.40 V | 0.36 |
| ff_cold | 14.42 dBm | 14.38 dBm | 1.005 | 0.26 V | 0.22 |

The slow corners lose power in the knee V_k (0.40-0.41 V at ss, against 0.26-0.31 V elsewhere),
not in the drive. The output moves by only 0.2-0.4 dB per dB of G1's swing, so the stage is not
drive-starved.

## Noise (an estimate)

ngspice has no periodic noise analysis and its devices are silent in transient. The noise below
is therefore an estimate. It takes the .noise densities of VG1, VG2 and VDR at the bias point
(default solver, the kit's res_high_po making its thermal noise, tests/test_kit_noise.py) and
turns them into the output's phase and amplitude noise by the model's slopes.

| offset | 1 kHz | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|
| phase noise, worst corner (estimate, model, spectra run, dBc/Hz) | -118.6 | -134.0 | -138.7 | -160.9 |
| amplitude noise, worst corner (estimate, model, spectra run, dBc/Hz) | | | -148.0 | |

The estimate leaves out the chain's own switching noise and the carrier source's noise. VDR's
noise dominates, through the chain's phase slope.

![estimate of the output phase noise from .noise, through the model](model_noise.png)

## The coils the integrator supplies

The kit has no inductor model, so every coil is a lumped L with a series R that gives Q 15 at the
frequency where it works (cells/pa_coil.spice). The design needs coils of at least this Q.

| coil | L | works at | series R | where |
|---|---|---|---|---|
| LS | 5.9 nH | 2.4 GHz | 5.9 ohm | input match, RFIN side to IN |
| LX | 0.926 nH | 4.8 GHz | 1.9 ohm | D to P (2f0 open) |
| LPT | 0.702 nH | 4.8 GHz | 1.4 ohm | 2f0 trap at P |
| L3 | 3.25 nH | 7.2 GHz | 9.8 ohm | 3f0 trap at D |
| LF | 1.214 nH | 2.4 GHz | 1.2 ohm | DC feed from VDDPA and shunt L of the output match |

LF also carries the drain's DC current (about 25 mA at tt, from the model's drive run), and its
series R is taken at DC too.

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
| the planted off-time fault (tests/faults/ctrl_off_min_short.patch) | 1789 failures | RTL, logic, on a patched copy |
| pa_ctrl in ngspice through d_cosim with its VDDB buffers | every sequencing check passes; DRV_EN 1.25 us after BIAS_EN, and 1.30 us after BIAS_OK returns | RTL in ngspice, ctrl_cosim at tt |

The flow (flow/run.sh, OpenROAD 26Q2) places and routes pa_ctrl on a 60 x 60 um die. The core is
50.6 x 49 um at 41% use, with 80 logic cells (21 flops, 46 gates, 9 repair buffers and 4 clock
buffers) and 30 tap and 237 fill cells. Timing is taken from the routed database, one Liberty
corner at a time, with the SDC's 5% derate on cells and nets, early and late.

| corner (sky130_fd_sc_hd Liberty) | setup slack | hold slack | source, run |
|---|---|---|---|
| slow, ss_n40C_1v60 | 4.27 ns | 0.638 ns | routed layout, flow |
| fast, ff_n40C_1v95 | 4.81 ns | 0.156 ns | routed layout, flow |
| routing DRC and antenna violations | 0 | | routed layout, flow |

The worst setup path is BIAS_OK into its first synchroniser flop, against the 5 ns bound that
the SDC puts on the asynchronous inputs. The worst clocked path, BIAS_EN to its pin, has 18.1 ns
of slack against a 10 ns output budget. Both corners are timed on the one SPEF that the flow
extracts with nominal RC, with the 5% net derate in place of max and min RC. The asynchronous
clear from EN and RST_N to the enables is not timed by OpenSTA (its clear-to-output arcs are
off), so it rests on the simulations. Both are listed in signoff/pending. The kit's LVS through
the flow fails as installed and was not run.

![routed layout of pa_ctrl, sky130hd](pa_ctrl_layout.png)

The picture is from the flow's final GDS (`make flow-plot`).

## Layout

![layout of pa_ref, drawn by layout/core.py](pa_ref_layout.png)

pa_ref as drawn by layout/core.py (`make layout-plot`). pa_pcell and pa_decap are drawn by the
same script.

## Known limits

- Output power is short at the slow corners: 10.55 dBm at ss, 85 C with VDDB 1.62 V (full run),
  because the knee rises there. Three attempts are recorded in doc/notes.
- The drain impedance at 2f0 is 1.5-2.1 Ropt against 3, and at 3f0 0.15-0.23 Ropt against 0.1,
  limited by the drawn cell's 1.17 pF at D and Q-15 coils.
- Rail tones on VDDB below about 1 MHz give sidebands near or above -45 dBc at 20 mV (model,
  spectra; -44.9 dBc at 1 MHz on the transistors, tone-check). The specification's row is at
  20 MHz.
- signoff/pending lists every open row and find.
