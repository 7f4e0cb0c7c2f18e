# pa_load retuned for the drawn pa_pcell

**What failed.** The load was tuned on the schematic pa_pcell with its estimated wire load. Once
pa_pcell ran from its extracted layout, loadz turned Z(f0) at the drain capacitive at the slow
corners, outside the row load_f0_angle, and the 2f0 open fell to 1.3-2.1 Ropt:

| corner | Ropt (ohm) | angle (deg) | z2 / Ropt | z3 / Ropt |
|---|---|---|---|---|
| tt | 64.3 | -16.5 | 1.44 | 0.136 |
| ss_cold | 48.4 | -25.6 | 1.30 | 0.158 |
| ss_hot | 49.5 | -25.7 | 1.28 | 0.155 |
| ff_cold | 77.8 | -3.6 | 1.98 | 0.179 |
| ff_hot | 74.7 | -2.8 | 2.08 | 0.188 |

On the schematic cell the same network gave -12.8 to +8.7 degrees, z2 1.67-2.61 and z3
0.13-0.24 (doc/notes/load-corners.md).

**Cause.** The drawn cell puts 1.12-1.19 pF at D at 2f0 (tt 1.17 pF) where the network was tuned
for 0.92 pF. The difference is Magic's 171 fF from D to X and 103 fF from D to VG2
(doc/notes/pa_pcell-layout-drain-cap.md), both near ground at RF. At f0 the extra 0.25 pF is
3.8 mS of susceptance, about 14 degrees at Ropt 65 ohm, and it adds to the -12 degrees that the
high MIM corner already gives at ss. At 2f0 LX (1.0 nH) now resonates well below 2f0 with the
larger capacitance, so the tank is capacitive there. We read the drawn cell's admittance from
an .ac run of the loadz deck with pa_load replaced by an ideal feed (a scratch deck run through
`signoff sim`, not kept). Its conductance at f0 is also slightly negative (-0.1 to -0.6 mS, the
D-to-X coupling through M1's Cgd), which the model now carries as well.

**Fix.** design/loadnet.py now takes the drawn cell's admittance at f0, 2f0 and 3f0 at the five
corners (loadz's bias, pa_load_wires' 12 fF on D included). Its MIMs now move with the kit's edge
bias as well as the area capacitance, since a small MIM moves more than 11.5% (C3's units by 13%
and CO by 15% at ss), which brings the model's z3 at ss within ~0.02 of loadz. `--worst` puts the
harmonic targets on the worst corner instead of tt, and `--ff-ratio` sets the Ropt target at tt
and ff over ss. With LX shorter (0.93 nH) for the larger capacitance, the search recentred the f0
match, and L3 was then trimmed in loadz to put the 3f0 trap between the cap corners. The topology
is unchanged.

| element | before | now | why |
|---|---|---|---|
| L3 | 2.20 nH | 3.25 nH | 3f0 trap centred between the cap corners (trimmed in loadz) |
| C3 | 2 x 0.40 pF | 2 x 0.27 pF | less 9/5 C3 at D at 2f0, which the 2f0 tank carries |
| LX | 1.005 nH | 0.926 nH | 2f0 tank with ~1.17 pF at D |
| LPT, CPT | 0.54 nH, 1.75 pF | 0.70 nH, 1.40 pF | 2f0 trap with less f0 susceptance for LF to cancel |
| LF | 1.19 nH | 1.21 nH | f0 match's shunt L |
| CS | 4 x 5 pF | 4 x 1.6 pF | now part of the match (-10.5 ohm at f0) |
| CO | 0.25 pF | 0.05 pF | f0 match at the higher Ropt |

We tried three networks, all with the angle inside 15 degrees at every corner. Each was found by
`python3 design/loadnet.py --search --worst --ff-ratio 1.2 --rtol 5 --angle 12.5 --z2 2.4 --z3 0.15
--tries 30000` with --ropt 58 (attempt 1, seed 3, from the network of load-corners.md), --ropt 66
(attempt 2, seed 3) and --ropt 70 (attempt 3, seed 7), both from attempt 1's network, with L3
trimmed in loadz each time (2.54 to 2.46, 2.94 to 2.86 and 3.35 to 3.25 nH). Attempt 1's search
ran the same cost in a scratch script before `--worst` was added to loadnet, with the MIMs still
moving by a flat 11.5%.

| attempt | Ropt at ss / tt / ff (ohm) | loadz angle (deg) | z2 / Ropt | z3 / Ropt | pa ss_hot, VDDB 1.62 | pa ss_cold, 1.62 | pa ff_hot, 1.62 | pa tt, 1.8 | pa ff_hot, 1.92 |
|---|---|---|---|---|---|---|---|---|---|
| before | 48-50 / 64 / 75-78 | -25.7 to -2.8 | 1.28-2.08 | 0.14-0.19 | 10.10 dBm, 22.3% | 11.34 dBm, 27.9% | not run | not run | not run |
| 1 | 54-55 / 65 / 64-67 | -13.1 to 12.8 | 1.74-2.64 | 0.14-0.23 | 10.30 dBm, 24.0% | 11.68 dBm, 30.8% | 12.55 dBm, 28.4% | 13.52 dBm, 34.3% | 13.46 dBm, 28.5% |
| 2 | 61-62 / 72 / 72-75 | -12.4 to 12.0 | 1.56-2.27 | 0.14-0.23 | 10.43 dBm, 25.4% | 11.71 dBm, 32.0% | 12.62 dBm, 29.4% | not run | not run |
| 3 (kept) | 64-66 / 77 / 77-80 | -12.4 to 10.4 | 1.47-2.07 | 0.15-0.23 | 10.49 dBm, 26.0% | 11.70 dBm, 32.6% | 12.66 dBm, 29.9% | 13.30 dBm, 34.2% | 13.35 dBm, 28.9% |

Against the network before the retune, attempt 3 gives 0.4 dB and 3.7 points of PAE more at
ss_hot (drain efficiency 45.0% to 53.1%) and D's fundamental 10 degrees closer to anti-phase with
G1 (126 to 136 degrees). A higher Ropt at ss gives the slow corners more drain efficiency (ss_hot
48.9% at attempt 1, 53.1% at attempt 3), because at ss the thick cascode limits the current and the drain swing has
room. At tt and ff the stage is closer to its voltage limit, so attempt 3 gives up 0.2 dB at tt
and 0.1 dB at ff_hot with VDDB 1.92 against attempt 1. We kept attempt 3 because the row pae at
ss_hot (25%) is met with it and was missed with attempt 1, and pout at tt and ff stays above
13 dBm. Going further than Ropt ~66 ohm at ss costs the 2f0 open, whose ratio to Ropt falls as
Ropt rises (z2 is 1.47 at ss_hot already).

## Figures of the kept network

loadz, `signoff sim signoff/pa.toml loadz --samples 0 -j 5`:

| corner | Ropt (ohm) | angle (deg) | z2 / Ropt | z3 / Ropt |
|---|---|---|---|---|
| tt | 76.5 | -1.9 | 2.07 | 0.151 |
| ss_cold | 64.4 | -12.4 | 1.49 | 0.176 |
| ss_hot | 66.4 | -12.1 | 1.47 | 0.171 |
| ff_cold | 80.4 | 10.2 | 1.49 | 0.214 |
| ff_hot | 76.9 | 10.4 | 1.48 | 0.226 |

pa bench, `signoff sim signoff/pa.toml pa --corner C --samples 0 --at vddb=V`, on the regulated
pre-driver of this branch:

| corner | VDDB | Pout (dBm) | PAE (%) | sideband (dBc) | drain efficiency (%) | network loss (dB) | D peak (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.80 | 13.30 | 34.2 | -61.2 | 67.3 | 1.44 | 4.31 |
| ss_hot | 1.62 | 10.49 | 26.0 | -61.2 | 53.1 | 1.45 | 3.06 |
| ss_cold | 1.62 | 11.70 | 32.6 | -59.2 | 63.1 | 1.45 | 3.41 |
| ff_hot | 1.62 | 12.66 | 29.9 | -61.3 | 57.0 | 1.45 | 4.39 |
| ff_hot | 1.92 | 13.35 | 28.9 | -63.5 | 60.4 | 1.45 | 4.75 |

(tt at VDDB 1.92 gives 13.45 dBm and 33.1%, ff_hot at 1.8 gives 13.13 dBm and 29.5%, from the
same grid run.)

## What is still missed

The angle row is met at every corner with 2.6 degrees to spare. The harmonic rows stay unmet, as
load-corners.md found for Q-15 coils across the MIM corners, and the 2f0 open is lower than on
the schematic cell (1.47-2.07 Ropt against 1.67-2.61). With 0.25 pF more at D the tank's LX is
shorter, and its Q-15 loss and the drain's own conductance are a larger share of a smaller tank
impedance, while Ropt has risen. Pout stays under 13 dBm at ss and at ff_hot with VDDB 1.62, as
in pcell-slow-corners.md.
