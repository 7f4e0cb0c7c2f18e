# mastcascode: 2.4 GHz cascode inverse class-F power amplifier, SKY130 hard IP

Hard IP for a short-range radio transceiver: a 2.4 GHz cascode inverse class-F power amplifier on
SKY130, specified to deliver at least 13 dBm into 50 ohm at 25% PAE at the worst corner, from a PA
rail VDDPA and a bias and driver rail VDDB (shared with logic), each 1.62-1.92 V, over -40 to
85 C, with a bias reference that rejects the logic rail. The cascode's gate sits above the supply,
on a small charge pump clocked by the transceiver's 32 MHz logic clock. The PA switches on and off
with EN through its own sequencing logic (pa_ctrl). The core (power cell, reference, decoupling)
is drawn and extracted. At typical it gives 14.98 dBm at 34.5% PAE and draws 88.4 mW, and at the
worst corner (ss, 85 C, both rails at 1.62 V) it still gives 13.07 dBm (full run, core extracted).
Output power, PAE, the rail sidebands, the clock spur and every stress row hold at every corner.
Its worst mismatch sample there gives 13.01 dBm, 0.01 dB over its row (CI). The 2f0 and 3f0
drain impedance targets and the drawn power cell's drain capacitance are open (signoff/pending).
A Python model fitted from block runs at each corner follows the transistors' output power
within 0.04 dB at the five corners (full run). The datasheet is
[doc/datasheet.md](doc/datasheet.md).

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

## Results

"Full run" is `signoff run signoff/pa.toml` (here started on commit 656868d, pa bench at 4 ps
steps; CI's run of 551725c, at 8 ps, moved Pout by at most 0.02 dB, gave 13.06 dBm at
ss_hot with VDDB 1.62 and 13.01 dBm in the worst mismatch sample, and is the datasheet's table;
the rows marked CI quote that run, but for onoff_stop's, whose run there timed out and which come
from `signoff sim` of that bench on df54de5, the same circuits):
pa_pcell, pa_ref and pa_decap are extracted from their layout (Magic, C parasitics) and the rest is
schematic, at five corners with VDDB at 1.62 and 1.92 V and the specification's mismatch samples.
"tt" is VDDPA = 1.8 V at 25 C with VDDB 1.62 / 1.92 V, and [1.8] marks VDDB 1.8 V. "Worst" is the
worst of the five corners and both VDDB ends. "logic" and "flow" are the full run's command benches
of those names. The datasheet gives every row with its least, typical and largest value.

| row | limit | tt | worst (where) | run | state |
|---|---|---|---|---|---|
| Pout, 0 dBm drive | >= 13 dBm | **14.98** [1.8]; 14.70 / 15.10 | 13.07 (ss_hot, VDDB 1.62) | full, pa | met |
| PAE, driver, reference and pump counted | >= 25 % | 34.5 [1.8]; 35.6 / 33.5 | 28.1 (ss_hot, VDDB 1.92) | full, pa | met |
| total DC power | <= 140 mW at tt | 88.4 [1.8] | - | full, pa | met |
| Pout switched on by EN (function) | >= 13 dBm | 14.69 / 15.09 | 13.05 (ss_hot, VDDB 1.62) | full, onoff | met |
| EN-low output below on-output | >= 30 dB | 116.2 / 116.6 | 113.6 (ss_cold, VDDB 1.62) | full, onoff | met |
| M1 peak abs Vds / Vgs / Vgd | <= 1.95 V | 1.51 / 1.43 / 1.54 | 1.61 / 1.52 / 1.73 | full, onoff | met |
| M2 peak Vdg | <= 5.0 V | 2.01 / 2.65 | 3.00 (ff_cold, VDDB 1.92) | full, onoff | met |
| VG1 and VG2 settled to 1% | <= 2.0 us | 1.59 / 1.59 | 1.93 (ss_cold, VDDB 1.92); 1.94 in 80 mismatch samples | full, startup | met |
| sidebands, 20 mV 20 MHz on VDDB | <= -45 dBc | -63.7 [1.8]; -59.5 / -66.2 | -57.5 (ss_hot, VDDB 1.62) | CI, pa | met |
| spur at the pump clock's offset, 32 MHz (project) | <= -60 dBc | -89.1 [1.8]; -90.4 / -98.1 | -71.3 (ff_cold, VDDB 1.92) | CI, pa | met |
| Pout in mismatch (slow corners) | >= 13 dBm | - | 13.01 (ss_hot sample 8), the rest 13.03 or more | CI, pa | met |
| PAE in mismatch (slow corners) | >= 25 % | - | 29.7 (ss_hot sample 10) | CI, pa | met |
| reference loop, peak gain under unity | >= 3 dB | 7.78 / 7.84 | 7.53 (ff_hot, VDDB 1.62) | CI, refloop | met |
| pre-driver loop phase margin | >= 45 deg | 96.4 / 97.4 | 93.6 (ss_hot, VDDB 1.62) | full, drvloop | met |
| S11 (stretch) | <= -10 dB | -17.9 [1.8] | -14.8 (ss_hot) | full, pa | met |
| bias rejection of VDDB, DC-20 MHz (stretch) | >= 40 dB | 33.5 / 33.6 | 33.2 (ss_cold, VDDB 1.62) | full, psrr | missed (stretch) |
| MIM peak voltage (project) | <= 5.0 V | 2.78 / 3.51 | 4.33 (ff_cold, VDDB 1.92) | full, onoff | met |
| pre-driver's largest terminal voltage (project) | <= 1.95 V | 1.641 / 1.941 | 1.942 (ff_hot, VDDB 1.92) | CI, onoff | met |
| the same when BIAS_EN falls 100 ns after rising (project) | <= 1.95 V | 1.643 / 1.944 | 1.946 (ff_cold, VDDB 1.92) | CI, bias_pulse | met |
| the same with every enable edge on VDDB's tone crest, VDDB 1.92 (project) | <= 1.95 V | - / 1.946 | 1.948 (ss_cold) | CI, edge_crest | met |
| reference's largest terminal voltage (project) | <= 1.95 V | 1.642 / 1.942 | 1.942 (ss_hot and ff_hot, VDDB 1.92) | CI, onoff | met |
| the same when BIAS_EN falls 100 ns after rising (project) | <= 1.95 V | 1.643 / 1.942 | 1.9465 (ss_cold, VDDB 1.92) | CI, bias_pulse | met |
| the same with every enable edge, and BIAS_OK's fall at ff_cold, on the crest, VDDB 1.92 (project) | <= 1.95 V | - / 1.944 | 1.9486 (ff_cold) | CI, edge_crest | met |
| VDDB current with BIAS_EN low, before and 0.5 us after that pulse (project) | <= 10 uA | < 0.1 / < 0.1 | 3.5 (ff_hot, VDDB 1.92) | CI, bias_pulse | met |
| pump's largest terminal voltage in onoff (project) | <= 5.0 V | 3.71 / 3.73 | 3.96 (ff_cold, VDDB 1.92) | CI, onoff | met |
| load network loss at f0 (project) | <= 1.0 dB | 0.949 | 0.964 (ff) | full, pa | met |
| VDR's rejection of the tone (project) | >= 26 dB | 29.3 [1.8]; 28.7 / 29.7 | 26.2 (ff_hot, VDDB 1.62) | full, pa | met |
| G1's delay against VDDB (project) | within +-20 ps/V | 5.4 / 2.5 | 6.2 (ss_hot, VDDB 1.62) | full, pa | met |
| regulator loop phase margin (project) | >= 45 deg | 66.1 / 65.8 | 65.0 (ff_hot, VDDB 1.62) | CI, regloop | met |
| drain Z(f0) angle (project) | within +-15 deg | -3.6 | -13.0 (ss_hot) | full, loadz | met |
| drain Z(2f0) / Ropt (project) | >= 3 | 1.84 | 1.34 (ss_hot) | full, loadz | open, pending |
| drain Z(3f0) / Ropt (project) | <= 0.1 | 0.120 | 0.222 (ff_hot) | full, loadz | open, pending |
| pump's largest terminal voltage, boost bench (project) | <= 5.0 V | 3.70 | 3.90 (ff_cold) | CI, boost | met |
| clock stopped with EN high, then EN low 2 us, at ff_hot (project) | READY low within 0.7 us; VG2 <= 10 mV over its on level; M1, M2 and pump peaks in their ratings | - | READY low after 0.46 us; VG2 0.029 mV over; M1 1.71, M2 2.78, pump 3.59 V | `signoff sim` on df54de5, onoff_stop | met |
| pa_pcell's drain capacitance (pa_pcell.toml) | <= 0.92 pF | 1.043 | 1.064 (ss_cold) | `signoff run signoff/pa_pcell.toml` | open, pending |
| model against the transistors, Pout (model_pout) | <= 0.5 dB | 0.029 | 0.039 (ff_cold) | full, model | met |
| pa_ctrl's bench, Icarus and Verilator (logic_bench) / unknown outputs after reset (logic_reset) | 0 / 0 | 0 / 0 | - | logic | met |
| pa_ctrl routed: setup / hold slack, slow and fast, 5% derate; violations | >= 0 ns / >= 0 ns; 0 | - | 3.35 (BIAS_OK to READY, slow) / 0.157 ns; 0 | flow | met |

With EN low the PA draws 13.0-20.5 uA from VDDPA (mostly the 3f0 trap capacitors' balancing
divider) and, from VDDB, 0.1-4.1 uA before the first enable and 19-258 uA 150-250 ns after EN
falls, still falling then, as means over those two windows (onoff idle_vddpa_ua and idle_vddb_ua,
CI); the latter is the pre-driver regulator's input pair, whose gates discharge with the
regulator's target filter and VDR (doc/datasheet.md). With no carrier, VDDB draws at most 3.5 uA
with BIAS_EN low, before a 100 ns enable and 0.5 us after it (bias_pulse, CI). The pump's own
power with CLK running is 0.27-0.87 mW (0.50 mW at tt, pa_boost schematic in a plain deck,
doc/notes/boost-first-cut.md).

![pa bench at tt: drain, gate and output waveforms, and the output spectrum with the rail tone's sidebands](doc/pa_tt.png)

The plot is from the pa bench at tt, VDDB 1.8 V, with the core extracted (`make` then `make plots`).
It was made before pa_boost, the new pre-driver stage and the merged feed went in.

![layout of pa_ref](doc/pa_ref_layout.png)

pa_ref as drawn by layout/core.py (`make layout-plot`). The thin vertical lines right of the
rows are the met3 spine, where VSS shields part the enable and BIAS_OK nets from their neighbours.

The drawn blocks each have their own configuration (`signoff/pa_ref.toml`, `pa_decap.toml`,
`pa_pcell.toml`): DRC, LVS and one row on the block alone. pa_ref and pa_decap sign off;
pa_pcell's drain capacitance is over the bar it was drawn to (1.02-1.06 pF against 0.92 pF since
its drain wiring was drawn again), and pa_load is tuned for the drawn cell
(doc/notes/pa_pcell-layout-drain-cap.md, doc/notes/load-merged-feed.md).

Only `signoff run`'s last line SIGNOFF PASS is a sign-off; with the rows above on the list
`signoff/pending` it ends SIGNOFF OPEN.

## Use

```
make          # builds pa_ctrl's Icarus image and runs the whole PA at typical; prints its figures
make test     # the project's tests (pytest) and pa_ctrl's directed bench in Icarus
```

`make` exits non-zero while a row of its run misses; at typical none does. It reads the
extracted core from `make extract` (run once first: `make rtl extract`, about two minutes).

Also: `make layout` (the core's GDS into build/gds, from layout/core.py), `make extract` (Magic's
extraction of the drawn blocks, compacted into m= instances that keep their mismatch), `make
tables` (gm/ID, fT, Ron x W, Cgg/W, Cdd/W of the three devices at tt, ss_cold and ff_hot, and an
inverter's delay against VDDB, into build/tables), `make crossings` (each block's short benches
at the crossings of the ranges, outside CI, into doc/crossings.md), `make spectra` (the model at
seven corners and its long records: rail sideband spectra, Pout and PAE against the supplies and
temperature, the noise estimate, outside CI, into doc/model_spectra.md and doc/model_*.png),
`make tone-check` (the pa bench with the rail tone at 1 MHz), `make flow` and `make flow-plot`
(pa_ctrl through the stock OpenROAD flow, and its picture), `make signoff` (the whole
sign-off), and `bash .ci/run` (CI: install, build, tests, then `signoff run` on every
configuration in signoff/; doc/notes/ci-time.md has its time on 8 cores; it needs 10 GB free,
since the runs' waveforms take about 9.3 GB under build/signoff).

Tools the project needs: ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator, Yosys
(with read_slang), OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout, Magic and
Netgen, Python 3 with NumPy, pytest and gdstk (matplotlib for the plots), GNU make, the sky130A
kit under `$PDK_ROOT`, and
**signoff**, the project's sign-off command, installed on the machine. Its last line is the
verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is on
the pending list.

## Changes from the published 5.8 GHz design, and why

The stage follows the cascode inverse class-F amplifier first built at 5.8 GHz in 0.18 um
(G. Skaria, "Class F and Inverse Class F Power Amplifier Subject to Electrical Stress Effect",
M.S. thesis, University of Central Florida, 2011), with three changes:

1. **2.4 GHz instead of 5.8 GHz**: SKY130's devices still have gain there (the thick cascode's
   fT is ~25-29 GHz at its best bias in the device tables, `make tables`, schematic), so the 3f0 harmonic at 7.2 GHz can still be
   shaped.
2. **A thick-oxide cascode over a thin input device**: the drain of an inverse class-F stage
   peaks near pi times the supply, so M2 is an nfet_g5v0d10v5 (drain-gate rating 5 V) over an
   nfet_01v8 M1 whose every terminal pair stays under 1.95 V.
3. **A bias reference and a charge pump in place of the negative substrate bias**: VG1 comes
   from a cascoded beta-multiplier on VDDB, a rail shared with logic, whose rejection of that rail
   comes from its cascodes. VG2 must stand above VDDPA, so it is a thick replica's Vgs over a
   tap of VDDPA (VXT, 0.35 VDDPA), fed from VBST, which a doubler clocked at 32 MHz pumps from
   VDDPA to about 1.5 VDDPA + 0.5 V.

## The technique that sets this design apart

The 2f0 open at the drain is made without a shunt coil resonating the drain capacitance at 2f0.
A series coil LX runs from the drain to a node P that is shorted at 2f0, so LX and the drain
capacitance form a parallel tank at 2f0 while LX carries only the load's f0 current. A shunt 2f0
coil would carry about four times the drain capacitance's susceptance at f0 and, with Q 15, take
a fifth to a third of the fundamental (doc/notes/load-topology.md).

The short at P, the DC feed and the match's shunt coil are one branch. L1 runs from P to a node N,
and L2 in parallel with C2 runs from N to VDDPA. L2 and C2 resonate near 1.3 f0, so at 2f0 the
pair is capacitive and cancels L1, which shorts P. At f0 the same branch is inductive and is the
match's shunt coil, and at DC it carries the drain's current. An earlier network had a separate
series trap at P and a feed coil LF beside it, and LF alone took about half of the network's loss
because it also had to cancel the trap's f0 susceptance. With the merged branch and the drawn
cell's 1.02-1.06 pF at D, the network loses 0.946-0.964 dB at f0 with Q-15 coils (loss_network_db,
full run, core extracted, against the 1.0 dB row), and L2 takes about 60% of the f0 loss
(doc/notes/load-merged-feed.md). The 2f0 open reaches only 1.34-1.84 Ropt (full run, loadz),
because the 3f0 trap's capacitance also sits at D at 2f0.

## Layout of the repository

| path | what |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reasons for its sizes; `*_wires` are estimated wire loads of the blocks not drawn |
| benches/ | plain ngspice decks, one a bench |
| rtl/ | pa_ctrl (SystemVerilog) and its Icarus build |
| model/ | the model of the output (pamodel.py), its block runs (blocks.py, decks/), its bench (bench.py) and long records (spectra.py) |
| flow/ | pa_ctrl through OpenROAD-flow-scripts on sky130hd: config, SDC, run.sh, timing and antenna scripts |
| meas/ | pameas.py, the project's measurements (power at f0, sidebands, S11, PAE, settle time, peaks); the device lists of the stress figures of the pre-driver, the pump and the reference (predrv_devices.args, boost_devices.args, ref_devices.args, on the extracted pa_ref's nets) |
| design/ | gmid.py (device tables), loadnet.py (load network model), crossings.toml (the range crossings' corners), model_points.toml (the model's seven corners), tone_check.toml, datasheet_tables.py (the datasheet's results table) |
| layout/ | core.py (the drawn core, gdstk), compact.py (merges extracted devices into m= instances, mult= for their mismatch), plot.py |
| signoff/ | pa.limits.toml (locked copy), pa.toml (the whole PA), pa_ref.toml, pa_decap.toml, pa_pcell.toml (the drawn blocks), pending (what is not met yet) |
| tests/ | tests of the measurements, the tables script, the compactor, the model's fit, the flow's and the logic bench's report readers, the datasheet table, the kit's mismatch of m= copies and noise of res_high_po, the npc around the drawn core's poly contacts; rtl/ (pa_ctrl's benches), cases/, fixtures/, faults/ |
| doc/ | datasheet.md, model_spectra.md (make spectra), design_review.rst (the review table, R1-R28, the second read's cases and F1-F5, found in runs), crossings.md (make crossings), notes/ (design failures), plots |
