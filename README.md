# mastcascode: 2.4 GHz cascode inverse class-F power amplifier, SKY130 hard IP

Hard IP for a short-range radio transceiver: a 2.4 GHz cascode inverse class-F power amplifier
on SKY130, specified to deliver at least 13 dBm into 50 ohm at 25% PAE at the worst corner, from
a PA rail VDDPA and a bias and driver rail VDDB (shared with logic), each 1.62-1.92 V, over -40
to 85 C, with a bias reference that rejects the logic rail. It switches on and off with EN
through its own sequencing logic (pa_ctrl). The core (power cell, reference, decoupling) is
drawn and extracted. At typical it gives 13.3 dBm at 33.8% PAE (`make`, core extracted); PAE,
the rail sidebands and every stress row hold at every corner, but the output power is short by
up to 2.5 dB at the slow corners and by 0.04 dB at tt with VDDB 1.62 (full run, signoff/pending).
A Python model fitted from block runs at each corner follows the transistors' output power
within 0.07 dB (`make spectra`, seven corners, core extracted). The datasheet is [doc/datasheet.md](doc/datasheet.md).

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

## Results

"Full run" is `signoff run signoff/pa.toml`: pa_pcell, pa_ref and pa_decap are extracted from
their layout (Magic, C parasitics) and the rest is schematic, at five corners with VDDB at 1.62
and 1.92 V and the specification's mismatch samples. "tt" is VDDPA = VDDB = 1.8 V at 25 C
(VDDB 1.62 / 1.92 where two are given); "worst" is the worst of the five corners and both VDDB
ends. **[make]** is `make`, the pa bench at tt with VDDB 1.8 V, on the same netlists. "spectra"
is `make spectra` (the model bench at seven corners), "logic" and "flow" are the command
benches of those names in the full run. The datasheet gives every row with its least, typical
and largest value.

| row | limit | tt | worst (where) | run | state |
|---|---|---|---|---|---|
| Pout, 0 dBm drive | >= 13 dBm | **13.31** [make]; 12.96 / 13.47 | 10.55 (ss_hot, VDDB 1.62) | full | open, pending |
| PAE, driver and reference counted | >= 25 % | 33.8 [make]; 34.9 / 32.7 | 25.09 (ss_hot, VDDB 1.92) | full | met |
| total DC power | <= 140 mW at tt | 60.5 | - | [make], full | met |
| Pout switched on by EN (function) | >= 13 dBm | 12.96 / 13.46 | 10.52 (ss_hot, VDDB 1.62) | full, onoff | open, pending |
| EN-low output below on-output | >= 30 dB | 94.3 / 94.8 | 88.9 (ff_hot, VDDB 1.62) | full, onoff | met |
| M1 peak abs Vds / Vgs / Vgd | <= 1.95 V | 1.42 / 1.44 / 1.39 | 1.54 / 1.53 / 1.53 | full, onoff | met |
| M2 peak Vdg | <= 5.0 V | 3.59 / 3.58 | 4.11 (ff_cold, VDDB 1.62) | full, onoff | met |
| reference settled to 1% | <= 2.0 us | 1.51 / 1.38 | 1.82 (ss_cold, VDDB 1.62); 1.87 in 80 mismatch samples | full, startup | met |
| sidebands, 20 mV 20 MHz on VDDB | <= -45 dBc | -68.3 [make] | -63.0 (ss_hot, VDDB 1.62) | [make], full | met |
| Pout in mismatch (slow corners) | >= 13 dBm | - | 10.41 (ss_hot sample 5) | full | open, pending |
| PAE in mismatch (slow corners) | >= 25 % | - | 25.5 (ss_hot sample 5) | full | met |
| reference loop, peak gain under unity | >= 3 dB | 7.77 / 7.83 | 7.50 (ff_hot, VDDB 1.62) | full, refloop | met |
| pre-driver loop phase margin | >= 45 deg | 94.3 / 96.2 | 88.4 (ss_cold, VDDB 1.62) | full, drvloop | met |
| S11 (stretch) | <= -10 dB | -18.0 | -14.4 (ss_hot) | [make], full | met |
| bias rejection of VDDB, DC-20 MHz (stretch) | >= 40 dB | 33.2 / 33.3 | 32.6 (ff_hot, VDDB 1.62) | full, psrr | missed (stretch) |
| MIM peak voltage (project) | <= 5.0 V | 4.22 / 4.16 | 4.73 (ff_cold, VDDB 1.92) | full, onoff | met |
| pre-driver's largest terminal voltage (project) | <= 1.95 V | 1.64 / 1.94 | 1.946 (ss_cold, VDDB 1.92) | full, onoff | met |
| VDR's rejection of the tone (project) | >= 26 dB | 30.8 | 27.5 (ff_hot, VDDB 1.92) | full, pa | met |
| G1's delay against VDDB (project) | within +-20 ps/V | 1.4 | 2.04 (ff_hot, VDDB 1.62) | full, pa | met |
| regulator loop phase margin (project) | >= 45 deg | 62.7 / 64.2 | 59.3 (ff_hot, VDDB 1.62) | full, regloop | met |
| drain Z(f0) angle (project) | within +-15 deg | -2.0 | -12.3 (ss_cold) | full, loadz | met |
| drain Z(2f0) / Ropt (project) | >= 3 | 2.07 | 1.47 (ss_hot) | full, loadz | open, pending |
| drain Z(3f0) / Ropt (project) | <= 0.1 | 0.151 | 0.226 (ff_hot) | full, loadz | open, pending |
| pa_pcell's drain capacitance (pa_pcell.toml) | <= 0.92 pF | - | 1.17 (ss_cold) | signoff run signoff/pa_pcell.toml | open, pending |
| model against the transistors, Pout (model_pout) | <= 0.5 dB | 0.014 | 0.066 (ss_cold) | full; spectra (seven corners) | met |
| pa_ctrl's bench, Icarus and Verilator (logic_bench) / unknown outputs after reset (logic_reset) | 0 / 0 | 0 / 0 | - | logic | met |
| pa_ctrl routed: setup / hold slack, slow and fast, 5% derate; violations | >= 0 ns / >= 0 ns; 0 | - | 4.27 / 0.156 ns; 0 | flow | met |

With EN low the PA draws 26-41 uA from VDDPA (the two trap capacitors' balancing dividers) and
0.04 uA from VDDB before the first enable. In the 150-250 ns after EN falls, VDDB still draws
6.5-16.5 uA at VDDB 1.92 and up to 143 uA at VDDB 1.62 while the regulator's pass gate turns off
(onoff idle_vddpa_ua and idle_vddb_ua, the worse of the two EN-low windows; full run).

![pa bench at tt: drain, gate and output waveforms, and the output spectrum with the rail tone's sidebands](doc/pa_tt.png)

The plot is from the pa bench at tt, VDDB 1.8 V, with the core extracted (`make` then `make plots`).

![layout of pa_ref](doc/pa_ref_layout.png)

pa_ref as drawn by layout/core.py (`make layout-plot`).

The drawn blocks each have their own configuration (`signoff/pa_ref.toml`, `pa_decap.toml`,
`pa_pcell.toml`): DRC, LVS and one row on the block alone. pa_ref and pa_decap sign off;
pa_pcell's drain capacitance is over the bar it was drawn to, and pa_load was retuned for it
(doc/notes/load-retune.md).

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
configuration in signoff/; 26 minutes and 133 core-minutes on 8 cores on a clean clone).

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
3. **A bias reference in place of the negative substrate bias**: the gate biases come from a
   cascoded beta-multiplier on VDDB, a rail shared with logic, whose rejection of that rail comes
   from its cascodes.

## The technique that sets this design apart

The 2f0 open at the drain is made without a shunt coil resonating the drain capacitance at 2f0.
A series coil LX runs from the drain to a node P that a series trap shorts at 2f0, so LX and the
drain capacitance form a parallel tank at 2f0 while LX carries only the load's f0 current; the DC
feed enters at P and is the f0 match's shunt coil. A shunt 2f0 coil would carry about four times
the drain capacitance's susceptance at f0 and, with Q 15, take a fifth to a third of the
fundamental (doc/notes/load-topology.md). With the drawn cell's 1.17 pF at D and Q-15 coils the
network loses 1.44 dB at f0 (loss_network_db at tt, full run, core extracted), and the 2f0 open reaches
only about twice Ropt (doc/notes/load-retune.md).

## Layout of the repository

| path | what |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reasons for its sizes; `*_wires` are estimated wire loads of the blocks not drawn |
| benches/ | plain ngspice decks, one a bench |
| rtl/ | pa_ctrl (SystemVerilog) and its Icarus build |
| model/ | the model of the output (pamodel.py), its block runs (blocks.py, decks/), its bench (bench.py) and long records (spectra.py) |
| flow/ | pa_ctrl through OpenROAD-flow-scripts on sky130hd: config, SDC, run.sh, timing and antenna scripts |
| meas/pameas.py | the project's measurements (power at f0, sidebands, S11, PAE, settle time, peaks) |
| design/ | gmid.py (device tables), loadnet.py (load network model), crossings.toml (the range crossings' corners), model_points.toml (the model's seven corners), tone_check.toml, datasheet_tables.py (the datasheet's results table) |
| layout/ | core.py (the drawn core, gdstk), compact.py (merges extracted devices into m= instances, mult= for their mismatch), plot.py |
| signoff/ | pa.limits.toml (locked copy), pa.toml (the whole PA), pa_ref.toml, pa_decap.toml, pa_pcell.toml (the drawn blocks), pending (what is not met yet) |
| tests/ | tests of the measurements, the tables script, the compactor, the model's fit, the flow's and the logic bench's report readers, the datasheet table, the kit's mismatch of m= copies and noise of res_high_po; rtl/ (pa_ctrl's benches), cases/, fixtures/, faults/ |
| doc/ | datasheet.md, model_spectra.md (make spectra), design_review.rst (the review table, R1-R23 and the second read's cases), crossings.md (make crossings), notes/ (design failures), plots |
