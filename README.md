# mastcascode: 2.4 GHz cascode inverse class-F power amplifier, SKY130 hard IP

Hard IP for a short-range radio transceiver: a 2.4 GHz cascode inverse class-F power amplifier
on SKY130 that delivers at least 13 dBm into 50 ohm at 25% PAE at the worst corner, from a PA
rail VDDPA and a bias and driver rail VDDB (shared with logic), each 1.62-1.92 V, over -40 to
85 C, with a bias reference that rejects the logic rail. It switches on and off with EN through
its own sequencing logic (pa_ctrl).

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

RESULTS_TABLE

Every figure above is from the schematic (transistor level, kit models; no block is drawn
yet), from the run named beside it. Only `signoff run`'s last line SIGNOFF PASS is a sign-off;
today it ends SIGNOFF OPEN, with what is not met on the list `signoff/pending`.

## Use

```
make          # builds pa_ctrl's Icarus image and runs the whole PA at typical; prints its figures
make test     # the measurement module's, the tables script's and pa_ctrl's tests
```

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
fundamental (docs/notes/load-topology.md); here the load network keeps 77% of it in the network
model (design/loadnet.py).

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
| docs/ | review.md (design review R1-R12 and the second review's cases), notes/ (design failures) |
