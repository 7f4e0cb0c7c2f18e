# pa_pcell and pa_load at the slow corners: 13 dBm is out of reach at ss, VDDPA 1.62 V

**Where it stands.** With the first cut's pre-driver on VDDB the PA gives 11.17 dBm and 26.5% PAE
at ss_hot and 11.55 dBm and 30.5% at ss_cold (VDDB 1.62), against 10.67 dBm and 23.2% before.
The stage keeps its widths (M1 800 um, M2 2000 um) and VG1; VG2 moves from 0.95 to 0.99 VDDPA
(pa_ref's divider: the top unit is now a short one) and the load is recentred
(doc/notes/load-corners.md). PAE is now met at every corner; the row pout stays unmet at ss_hot
and ss_cold at both VDDB ends. Three or more attempts on each knob are below, and a run with
a near-lossless load shows that the stage itself cannot deliver the power the row needs there.

## Why the slow corners fall short

At ss, VDDPA 1.62 V, the thick cascode sets the current. With G1 at 0.64-0.72 V of fundamental
M1 peaks at 60-70 mA and sits in triode at the peak (X ~0.1-0.2 V), so it is M2, with 1.4 V of
Vgs, that limits the current, and node X (M2's gate-source capacitance and M1's drain) takes a
share of every edge. We replaced pa_load by the same topology with Q-300 coils and ideal traps
(Z(2f0) 6 Ropt, Z(3f0) 0.03 Ropt) at three values of Ropt to see what the stage can give at the
drain:

| Ropt at ss_hot (Q-300 network) | P at f0 into D | Pout | PAE |
|---|---|---|---|
| 55 ohm | 14.6 mW | 10.27 dBm | 23.9% |
| 75 ohm | 17.5 mW | 11.82 dBm | 35.9% |
| 100 ohm | 18.3 mW | 12.17 dBm | 40.4% |
| 100 ohm, 1 nH from X to a bypass (diagnosis only) | 22.8 mW | 13.14 dBm | 50.2% |

(ss_hot, VDDB 1.62, G1 swing 0.64 V, VG2 at VDDPA, VG1's replica 13 um.) 13 dBm needs ~20 mW into 50 ohm, so even a
lossless network would leave the row unmet; with Q-15 coils the network passes 70-75% at best.
The last row shows how much node X costs: a coil that resonates X's capacitance adds 1 dB at
the drain and 10 points of PAE. It is not in the plan (a coil inside the drawn core, and X then
swings to 1.7 V, close to M1's 1.95 V at ff), so it is left as a finding, not a change.

## Attempts

Figures at ss_hot, VDDPA and VDDB 1.62 V unless a row says otherwise. "Whole PA" rows are
exploration runs of pa_inmatch, pa_predrv, pa_pcell, pa_ref and pa_load with probes on G1, X, D
and both drain currents, through signoff sim at the corner (a scratch deck, not kept); "-12%
drive" adds 0.3 pF from G1 to VSS, which brings G1's fundamental from 0.72 to 0.64 V, as the
pre-driver on its quiet rail is expected to. "pa" rows are `signoff sim signoff/pa.toml pa
--corner ss_hot --samples 0 --at vddb=1.62` at the netlist of the attempt.

| # | knob | change | Pout (dBm) | PAE (%) | other figures | run |
|---|---|---|---|---|---|---|
| 0 | - | first cut | 10.66 | 23.2 | M1 conducts 56%, D's f0 1.27 V | whole PA, drive as is |
| 1 | VG2 | 0.95 -> 1.0 VDDPA, M2 1400 um (load for 1400 um) | 8.77 -> 9.52 | 17.5 -> 19.9 | | whole PA, -12% drive |
| 2 | VG2 | 0.95 -> 1.0, M2 2000 um, an intermediate load (Ropt 78 ohm at ss) | 10.14 -> 10.69 | 23.7 -> 25.5 | | whole PA, drive as is |
| 3 | M2 width | 1400 / 2000 / 3000 um, VG2 1.0, replica 13 um | 9.52 / 10.48 / 10.59 | 19.9 / 22.7 / 19.6 | M1 peak 57 / 68 / 83 mA | whole PA, -12% drive (1400 um with its own load) |
| 4 | M1 width | 600 / 800 / 1200 um (replica ratio kept) | 10.13 / 10.48 / 9.06 | 22.0 / 22.7 / 18.0 | G1 0.72 / 0.65 / 0.52 V | whole PA, -12% drive (1200 um with M2 1400 um) |
| 5 | Cc | 6 -> 10 pF, M1 1200 um | 9.06 -> 9.02 | 18.0 -> 17.8 | G1 0.52 -> 0.54 V | whole PA, -12% drive |
| 6 | VG1 | replica 10 / 15 / 20 / 25 / 30 um (VG1 0.667 / 0.644 / 0.627 / 0.615 / 0.605 V) | 10.80 / 10.63 / 10.50 / 10.41 / 10.33 | 25.3 / 24.8 / 24.5 / 24.2 / 24.0 | M1 conducts 56.3 / 55.8 / 55.5 / 55.3 / 55.1% | whole PA, drive as is, kept load's forerunner |
| 7 | load | first cut / corner search at Ropt 70 / 66 / 52 / 55 at ss | 10.67 / 10.49 / 10.88 / 10.97 / 11.17 | 23.2 / 24.2 / 25.3 / 24.9 / 26.5 | doc/notes/load-corners.md | pa |

Notes on the attempts:
- M1's conduction (the part of the period with its drain current above 10% of its peak) stays
  at 55-56% however low VG1 is set (attempt 6): the part of
  the period that remains is M1's own drain and gate-drain current while D and X swing, not
  channel current that VG1 controls. Lowering VG1 cost output and PAE at every step, so the
  replica stays at 10 um. The row of R17 (conduction at most 50%) stays unmet at 55-56%.
- M2 at 2000 um gives the most output. 3000 um draws more current through M1 (83 mA peak) but
  node X takes it, and PAE falls.
- A wider M1 loads the pre-driver, whose swing then drops more than M1's current rises.
- VG2 at VDDPA gives M2 0.06-0.08 V more gate drive and 0.5-0.75 dB. A tap at 1.0 is not possible
  without shorting VG2 to VDDPA, so the divider's top unit is made short (0.39 kohm against
  53 kohm): VG2 = 0.99 VDDPA.

## Figures of the kept netlist

pa bench, `signoff sim signoff/pa.toml pa --corner C --samples 0 --at vddb=V`, first cut's
pre-driver:

| corner | VDDB | Pout (dBm) | PAE (%) | Pdc (mW) | sideband (dBc) | D peak (V) |
|---|---|---|---|---|---|---|
| tt | 1.62 | 13.37 | 35.3 | 58.8 | -33.5 | 4.24 |
| tt | 1.80 | 13.76 | 35.0 | 65.1 | -36.0 | 4.44 |
| tt | 1.92 | 13.92 | 34.4 | 68.8 | -37.8 | 4.52 |
| ss_cold | 1.62 | 11.55 | 30.5 | 43.5 | -27.4 | 3.58 |
| ss_cold | 1.92 | 12.97 | 32.4 | 58.1 | -34.8 | 3.94 |
| ss_hot | 1.62 | 11.17 | 26.5 | 45.8 | -34.0 | 3.32 |
| ss_hot | 1.92 | 11.97 | 26.7 | 55.3 | -38.0 | 3.61 |
| ff_cold | 1.62 | 14.12 | 37.4 | 66.4 | -33.1 | 4.97 |
| ff_cold | 1.92 | 14.63 | 36.9 | 76.0 | -37.3 | 5.31 |
| ff_hot | 1.62 | 13.31 | 32.0 | 63.8 | -36.2 | 4.58 |
| ff_hot | 1.92 | 13.90 | 31.8 | 74.3 | -41.0 | 4.94 |

At tt the first cut gave 14.08 dBm and 35.7%: the recentred load gives up 0.3 dB there for the
slow corners and the f0 angle. PAE is met at every corner and VDDB end; Pout misses at ss only.

Two exploration runs bracket the pre-driver that will run on the quiet rail (the exploration deck
above; figures at VDDB 1.62 unless given):

| corner | -12% drive (0.3 pF at G1) | first cut's pre-driver on 0.875 VDDB |
|---|---|---|
| tt (VDDB 1.8) | 13.51 dBm, 33.6% (G1 0.78 V) | 13.23 dBm, 34.5% (G1 0.69 V) |
| ss_hot | 10.61 dBm, 24.2% (G1 0.64 V) | 9.70 dBm, 22.9% (G1 0.52 V) |
| ss_cold | 10.65 dBm, 27.2% (G1 0.50 V) | stops switching (G1 0.17 V) |
| ff_hot | 12.93 dBm, 30.3% (G1 0.66 V) | 12.46 dBm, 29.9% (G1 0.59 V) |

The first cut's pre-driver was sized for VDDB and loses much more than 12% of its swing on
1.42 V; those figures belong to it, not to the stage. With the -12% drive the stage misses
13 dBm at ff_hot with VDDB 1.62 by 0.07 dB (the first cut's load gave 13.42 dBm there, for
10.08 dBm and 21.1% at ss_hot): the quiet-rail pre-driver must keep G1's swing at ff_hot within
~10% of the first cut's, or the load must lean capacitive at ff, which the f0 angle row at ss
does not leave room for (3 degrees more capacitive, the kept feed coil, gave +0.15 dB at ff_hot).

## Stress

onoff (`signoff sim signoff/pa.toml onoff --corner C --samples 0 --at vddb=V`), peaks in V:

| corner | VDDB | M1 Vds | M1 Vgs | M1 Vgd | M2 Vdg | MIM | Pout on (dBm) | netlist |
|---|---|---|---|---|---|---|---|---|
| ff_cold | 1.92 | 1.44 | 1.47 | 1.58 | 3.28 | 4.19 (CPT) | 14.58 | kept |
| ff_hot | 1.92 | 1.54 | 1.39 | 1.71 | 2.91 | 4.04 (CPT) | 13.90 | kept |
| ss_cold | 1.62 | 1.10 | 1.21 | 1.12 | 1.52 | 3.07 (CPT) | 9.50 | kept |

M1's Vgd is highest at ff_hot (1.71 V, first cut 1.63 V): VG2 at 0.99 VDDPA lets X rise ~0.1 V
higher while M1 is off. Every MIM that the drain swing reaches stays under 4.2 V; the 2f0 trap's
CPT, at P, sees the most. The onoff run's Pout at ss_cold (9.50 dBm) sits 2 dB under the pa
bench's (11.55 dBm), as it did in the first cut (8.9 against 11.1 dBm), because the output is
still starting in onoff's on-window there: 50 ns windows of that run from 2.55 us (DRV_EN rises
at 2.44 us) read -16.1, -7.8, -19.2, -23.3, -6.0, 8.9 and 10.0 dBm. At ss_cold the pre-driver
takes ~400 ns to start, not the ~250 ns that the bench's on-window (2.80-2.90 us) allows. The reference still settles in 1.07 us (ss_cold) and 1.00 us (ff_hot), and rejects
VDDB by 48.5 and 47.0 dB (startup and psrr benches, VDDB 1.62), with VG2's divider changed.
