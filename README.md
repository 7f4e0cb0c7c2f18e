# mastcascode: 2.4 GHz cascode inverse class-F power amplifier, SKY130 hard IP

Hard IP for a short-range radio transceiver: a 2.4 GHz cascode inverse class-F power amplifier
on SKY130, specified to deliver at least 13 dBm into 50 ohm at 25% PAE at the worst corner, from
a PA rail VDDPA and a bias and driver rail VDDB (shared with logic), each 1.62-1.92 V, over -40
to 85 C, with a bias reference that rejects the logic rail. It switches on and off with EN
through its own sequencing logic (pa_ctrl). This first cut works at typical (14.1 dBm, 35.7%
PAE: schematic, `make`); the slow corners and the rail sidebands are still open (signoff/pending).

```
 VDDB 1.62-1.92 V (shared with logic)                                  VDDPA 1.62-1.92 V
   |               |                              |                         |
RFIN--[pa_inmatch]--IN--[pa_predrv]--DRV--Cc--+--G1               +---------+----------------+
 50 ohm  L-match,      self-biased stage,     |   |               | pa_load: LF feed at P,    |
 0 dBm   DC block,     one driving stage,     Rg  M1 nfet_01v8    | LX from D to P, 2f0 trap  |
         shunt R       off: DRV held mid-rail |   |X              | at P (2f0 open at D), 3f0 |
                          ^DRV_EN            VG1  M2 nfet_g5v0d10v5 trap at D, CS/CO to 50  |--RFOUT
                          |                       D--------------------------+                |
 EN, CLK, RST_N--[pa_ctrl]--BIAS_EN--[pa_ref: beta multiplier, start-up, BIAS_OK, VG1, VG2, DBIAS]
         READY<--'  ^--BIAS_OK-----------------'   |VG1  |VG2      [pa_decap: VG1, VG2, VDDB]
```

## Results

Schematic figures (transistor level, kit models; no block is drawn yet). "tt" is VDDPA = VDDB
= 1.8 V at 25 C (VDDB 1.62 / 1.92 where two are given); "worst" is the worst of the five corners
and both VDDB ends. Runs: **[full]** `signoff run signoff/pa.toml`, **[make]** `make` (the pa
bench at tt, VDDB 1.8 V).

| row | limit | tt | worst (where) | run | state |
|---|---|---|---|---|---|
| Pout, 0 dBm drive (function_tt) | >= 13 dBm | **14.08** | 10.67 (ss_hot, VDDB 1.62) | [make], [full] | met at tt; corners pending |
| PAE, driver and reference counted | >= 25 % | 35.7 | 23.3 (ss_hot, VDDB 1.62) | [make], [full] | met at tt; corners pending |
| total DC power | <= 140 mW at tt | 68.7 | - | [make] | met |
| Pout switched on by EN (function) | >= 13 dBm | 13.30 / 14.09 | 8.93 (ss_cold, VDDB 1.62) | [full] onoff | corners pending |
| EN-low output below on-output | >= 30 dB | 96.6 / 98.1 | 92.1 (ss_cold) | [full] onoff | met |
| M1 peak abs Vds / Vgs / Vgd | <= 1.95 V | 1.41 / 1.45 / 1.40 | 1.53 / 1.47 / 1.63 (ff) | [full] onoff | met |
| M2 peak Vdg | <= 5.0 V | 2.55 | 3.05 (ff_cold, VDDB 1.92) | [full] onoff | met |
| MIM peak voltage (project row) | <= 5.0 V | 3.83 | 4.32 (ff_cold, VDDB 1.92) | [full] onoff | met |
| reference settled to 1% | <= 2.0 us | 1.145 | 1.212 (ss_hot); 1.199 in 80 mismatch samples | [full] startup | met |
| sidebands, 20 mV 20 MHz on VDDB | <= -45 dBc | -36.1 | -27.1 (ss_cold, VDDB 1.62) | [make], [full] | open, pending |
| reference loop, peak gain under unity | >= 3 dB | 7.77 / 7.84 | 7.50 (ff_hot) | [full] refloop | met |
| pre-driver loop phase margin | >= 45 deg | 89.9 / 93.5 | 84.3 (ss_hot) | [full] drvloop | met |
| S11 (stretch) | <= -10 dB | -17.2 | -16.5 (ss_hot) | [make], [full] | met |
| bias rejection of VDDB, DC-20 MHz (stretch) | >= 40 dB | 47.9 / 48.7 | 47.0 (ff_hot, VDDB 1.62) | [full] psrr | met |
| drain Z(2f0) / Ropt (project row, R3) | >= 3 | 2.91 | 1.66 (ff_cold) | [full] loadz | open, pending |
| drain Z(3f0) / Ropt (project row, R3) | <= 0.1 | 0.142 | 0.50 (ss_hot) | [full] loadz | open, pending |
| pre-driver delay against VDDB (project row, R2) | within +-20 ps/V | -111 / -72 | -124 (ff_cold) | [full] predrv_delay | open, pending |
| model, logic bench, flow | see pa.limits.toml | - | - | - | not built yet, pending |

![pa bench at tt: drain, gate and output waveforms, and the output spectrum with the rail tone's sidebands](doc/pa_tt.png)

The plot is from the pa bench at tt, VDDB 1.8 V (schematic; `make` then `make plots`).

Only `signoff run`'s last line SIGNOFF PASS is a sign-off; with the rows above on the list
`signoff/pending` it ends SIGNOFF OPEN.

## Use

```
make          # builds pa_ctrl's Icarus image and runs the whole PA at typical; prints its figures
make test     # the measurement module's, the tables script's and pa_ctrl's tests
```

`make` exits non-zero while a row of its run misses (today the sideband row, on the pending list).

Also: `make tables` (gm/ID, fT, Ron x W, Cgg/W, Cdd/W of the three devices at tt, ss_cold and
ff_hot, and an inverter's delay against VDDB, into build/tables), `make signoff` (the whole
sign-off), and `bash .ci/run` (CI: install, build, tests, then `signoff run` on every
configuration in signoff/).

Tools the project needs: ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3 with
NumPy and pytest, GNU make, the sky130A kit under `$PDK_ROOT`, and **signoff**, the project's
sign-off command, installed on the machine. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is on the pending list.

## Changes from the published 5.8 GHz design, and why

The stage follows the cascode inverse class-F amplifier first built at 5.8 GHz in 0.18 um
(G. Skaria, "Class F and Inverse Class F Power Amplifier Subject to Electrical Stress Effect",
M.S. thesis, University of Central Florida, 2011), with three changes:

1. **2.4 GHz instead of 5.8 GHz**: SKY130's devices still have gain there (the thick cascode's
   fT is ~25-29 GHz at its best bias, `make tables`), so the 3f0 harmonic at 7.2 GHz can still be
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
fundamental (doc/notes/load-topology.md); here the load network keeps 77% of it in the network
model (design/loadnet.py, drain capacitance 0.75 pF; LX was then retuned in the loadz bench for
M2 at 2000 um).

## Layout of the repository

| path | what |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reasons for its sizes; `*_wires` are estimated wire loads |
| benches/ | plain ngspice decks, one a bench |
| rtl/ | pa_ctrl (SystemVerilog) and its Icarus build |
| meas/pameas.py | the project's measurements (power at f0, sidebands, S11, PAE, settle time, peaks) |
| design/ | gmid.py (device tables), loadnet.py (load network model) |
| signoff/ | pa.limits.toml (locked copy), pa.toml (configuration), pending (what is not met yet) |
| tests/ | tests of the measurements, the tables script and pa_ctrl; cases/, faults/ |
| doc/ | design_review.rst (the review table, R1-R23 and the second read's cases), notes/ (design failures) |
