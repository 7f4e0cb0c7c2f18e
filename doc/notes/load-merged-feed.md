# pa_load: the feed coil lost half of the network's power

**What failed.** The network lost 1.45 dB at f0 at every corner (loss_network_db in the pa
bench), against a budget of 1.0 dB, and its Ropt of 64-66 ohm at ss had been chosen for the old
pre-driver, which gave G1 only 0.58 V at ss_hot. With every coil at Q 15, the feed coil LF took
about half of the loss. It was a 1.21 nH shunt coil at P, where the impedance is near Ropt, and
it had to cancel the 2f0 trap's f0 susceptance as well as be the match's shunt L.

**Cause.** The 2f0 trap (LPT and CPT in series from P to VSS) is capacitive at f0, so LF
carried the trap's f0 current on top of the match's. Both were Q-15 coils across a node at
~50 ohm.

**Fix.** The feed and the 2f0 trap are now one branch: P - L1 - N, then L2 in parallel with C2
from N to VDDPA. L2 and C2 resonate near 1.3 f0, so at 2f0 the tank is capacitive and cancels
L1, which shorts P and lets LX resonate the drain capacitance (D open). At f0 the same branch is
inductive and is the match's shunt coil, and at DC it carries the drain's current. The coils
are as many as before, with one MIM and one balancing pair fewer. LX, the 3f0 trap at D and the
series CS with CO at RFOUT are kept.

| element | before | now |
|---|---|---|
| L3, C3 (3f0 trap at D) | 3.25 nH, 2 x 0.27 pF in series | 2.18 nH, 2 x 0.42 pF in series |
| LX | 0.926 nH | 0.519 nH |
| LPT, CPT (2f0 trap at P) | 0.70 nH, 2 x 2.8 pF in series | removed |
| LF (feed) | 1.21 nH | removed |
| L1 (P to N) | - | 0.853 nH |
| L2 parallel C2 (N to VDDPA) | - | 0.805 nH with 3.32 pF |
| CS | 4 x 1.6 pF | 4 x 3.6 pF |
| CO | 0.05 pF | 0.08 pF |

Each coil's series R is pa_coil's 2 pi F L / 15 at the frequency where it works: L3 at 3f0, LX
and L1 at 2f0 (the 2f0 tank and the trap), and L2 at f0. L2 carries the feed's DC and the
match's f0 current, which the tank raises by about 2.5 times, and only a small 2f0 current (C2
takes most of the trap's). Rated at 2f0 instead, L2 would add ~0.5 dB (1.37-1.46 dB in the
model), so the branch meets the budget only with L2 rated where it carries its current. C2
sees no DC, only N's swing against VDDPA (2.6 V at most, in onoff below), so it is one MIM.

The network was found with design/loadnet.py, whose model now has this branch, the drain
admittance of the newly drawn pa_pcell (1.04 pF at D at tt, doc/notes/pa_pcell-layout-drain-cap.md),
a `--loss` bound at every corner and each coil's share of the loss. The model reads about
0.02 dB less loss than the pa bench and 0.02-0.05 less z3 at ss than loadz, so L3 was then
trimmed by 1.2% in loadz to set the 3f0 trap between the cap corners. The kept values come from `python3 design/loadnet.py
--search --worst --ropt 53 --rtol 3 --angle 12 --ff-ratio 1.15 --loss 0.94 --z2 2.0 --z3 0.2
--tries 30000 --seed 3`, started from attempt 3 at the 3f0 short below.

## Ropt

Ropt was chosen from a sweep on a scratch copy of the pa bench at ss_hot with VDDB 1.62 V (not
kept). In that copy VG2 came from a stiff 2.10 V source and DRV from a stiff square of VDR's
level (5 ohm, 30 ps edges), which gave G1 0.777 V of fundamental. The pre-driver still ran, with
its output open, and its DC counts in PAE, while the square's source does not. Each network
came from the search at its own Ropt target with the harmonic targets at tt.

| network | Ropt at ss_hot, loadz (ohm) | P at D, f0 (mW) | loss (dB) | Pout (dBm) | PAE (%) |
|---|---|---|---|---|---|
| 1 | 46.3 | 31.2 | 1.10 | 13.84 | 35.2 |
| 2 | 49.0 | 30.6 | 1.09 | 13.77 | 35.2 |
| 3 | 54.8 | 28.4 | 0.93 | 13.61 | 35.2 |
| 4 | 57.3 | 27.4 | 0.88 | 13.50 | 35.0 |
| 5 | 60.9 | 26.2 | 0.85 | 13.33 | 34.4 |
| 6 | 67.2 | 25.5 | 0.97 | 13.10 | 33.7 |
| kept | 53.3 | 28.3 | 0.95 | 13.57 | 34.6 |

With the stiff drive the stage is current-limited at ss_hot, so the drain's f0 power rises as
Ropt falls, by ~0.9 dB from 67 to 46 ohm. Under ~52 ohm the network's loss passes 1.0 dB,
because the match must then carry the drain capacitance's f0 current (a susceptance of
0.016 S, close to 1/Ropt) through LX and the larger shunt current through L2. We kept Ropt at
53 ohm at ss (58 at tt, 58-60 at ff), the lowest that keeps every corner under 1.0 dB with
~0.04 dB to spare. Against network 3 it gives up 0.04 dB at ss_hot for a better 3f0 short at
its worst corner (0.22 against 0.44).

## The harmonic rows

Neither row is met. Each of them could be nearly met alone, but not both together within
1.0 dB. The 3f0 trap's capacitance sits at D at 2f0 (9/5 C3) and lowers the 2f0 tank's
impedance, while a trap that holds Ropt/10 across the MIM corners needs a small L3 and a large
C3 (doc/notes/load-corners.md). The merged branch also detunes with C2's corner shift more than
the old series trap did, which lowers z2 at ss and ff. Three attempts at each row, with the
new network, each a search from network 3 with `--worst --ropt 53 --rtol 3 --angle 12
--ff-ratio 1.15 --loss 0.95 --tries 30000 --seed 3` and the targets shown, with the loss
bound's weight then at 1000 (now 1e5). The loss comes from the model over the corners and from
the scratch pa run at ss_hot where one was made:

| attempt | targets | z2 / Ropt (loadz) | z3 / Ropt (loadz) | loss (dB) | Pout at ss_hot, stiff (dBm) |
|---|---|---|---|---|---|
| 2f0 open 1 | z2 3, z3 free | 2.90-3.18 | 0.50-0.57 | 0.94-0.96, run 0.97 | 13.58 |
| 2f0 open 2 | z2 3, z3 0.35 | 2.24-2.69 | 0.24-0.43 | 0.99-1.01, run 1.02 | 13.65 |
| 2f0 open 3 | z2 3.15, z3 free, from attempt 1, --ropt 55 --angle 12.5 --loss 0.93 --seed 7 | 2.94-3.31 | 0.49-0.56 | 0.93-0.95 | not run |
| 3f0 short 1 | z3 0.1, z2 free | 0.26-0.46 | 0.060-0.124 | 0.95, run 0.98 | 12.73 |
| 3f0 short 2 | z3 0.1, z2 1.5 | 1.04-1.61 | 0.095-0.19 | 0.96-0.98 | not run |
| 3f0 short 3 | z3 0.15, z2 2.0 | 1.44-2.10 | 0.12-0.24 | 0.96-0.98 | not run |
| kept | z3 0.2, z2 2.0, loss 0.94 | 1.37-1.87 | 0.12-0.22 | 0.95-0.96 (runs) | 13.57 |

The 2f0 open reaches 3 Ropt only when the search shrinks C3 to ~10 fF, which leaves the 3f0 trap
with no effect (z3 0.5), and even then it stays 0.06 under 3 at ss and at ff_hot. The 3f0 short
reaches Ropt/10 at tt and 0.12 elsewhere only with a 2f0 short at D, which costs 0.9 dB of output.
Without the trap (2f0 open 1) the tt product run gave 13.77 dBm and 34.8% against 13.86 dBm
and 35.8% for network 3, so the 3f0 short is worth ~0.1 dB and a point of PAE at tt, and little
at ss_hot. We kept the 3f0 trap, with z3 a little better than the old network's (0.12-0.22 against
0.15-0.23) and z2 0.1 lower at its worst (1.37 against 1.47).
Dropping the trap and closing load_2f0_open with a little more of the loss is the other choice.

## Figures of the kept network

loadz, `signoff sim signoff/pa.toml loadz --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`:

| corner | Ropt (ohm) | angle (deg) | z2 / Ropt | z3 / Ropt |
|---|---|---|---|---|
| tt | 58.2 | -2.9 | 1.87 | 0.119 |
| ss_cold | 53.0 | -12.2 | 1.38 | 0.205 |
| ss_hot | 53.3 | -12.2 | 1.37 | 0.204 |
| ff_cold | 59.5 | 6.3 | 1.38 | 0.217 |
| ff_hot | 58.1 | 5.8 | 1.38 | 0.222 |

pa bench on the product, `signoff sim signoff/pa.toml pa --corner C --at vddb=V --samples 0`
(ss_hot and tt), and the same deck with each coil's loss printed (scratch, the other corners):

| corner | VDDB | Pout (dBm) | PAE (%) | loss (dB) | drain efficiency (%) | G1 at f0 (V) |
|---|---|---|---|---|---|---|
| ss_hot | 1.62 | 10.91 | 26.7 | 0.946 | 47.8 | 0.587 |
| tt | 1.80 | 13.83 | 35.3 | 0.949 | 60.5 | 0.729 |
| ss_cold | 1.62 | 12.18 | 33.5 | 0.946 | 56.7 | 0.641 |
| ff_hot | 1.92 | 13.89 | 30.0 | 0.964 | 54.7 | 0.748 |
| ff_cold | 1.92 | 15.18 | 36.9 | 0.964 | 63.3 | 0.800 |
| ss_hot, stiff VG2 2.10 V and DRV | 1.62 | 13.57 | 34.6 | 0.946 | 49.4 | 0.777 |
| tt, stiff VG2 2.10 V and DRV | 1.80 | 15.14 | 39.7 | 0.950 | 58.3 | 0.839 |

The network loses 0.946-0.964 dB at the five corners. On the product at ss_hot the output rose
from 10.49 to 10.91 dBm and PAE from 26.0 to 26.7% against the old network, and at ss_cold from
11.70 to 12.18 dBm. The rest of the shortfall is the drive and VG2 (architecture.md, section 7).

Each coil's loss is the mean of (v(n) - v(B)) i(L1) over the window (n inside pa_coil), split
below by the harmonics of its current. The DC part is the feed's drop (0.13 V at ss_hot, stiff)
and counts in PAE, not in the network's f0 loss.

| run | LX (mW) | L3 (mW) | L1 (mW) | L2 (mW) | all, of which f0 (mW) |
|---|---|---|---|---|---|
| ss_hot, stiff | 2.61 (f0 0.97, DC 1.32) | 0.72 (f0 0.17) | 3.43 (f0 0.77, DC 2.16) | 4.61 (f0 3.51, DC 1.02) | 11.4, 5.4 |
| tt, stiff | 3.80 (f0 1.58, DC 1.59) | 0.54 (f0 0.20) | 5.06 (f0 1.48, DC 2.61) | 5.97 (f0 4.52, DC 1.23) | 15.4, 7.8 |
| ss_hot, product | 0.96 (f0 0.53) | 0.47 (f0 0.09) | 1.13 (f0 0.42) | 2.23 (f0 1.90) | 4.8, 2.9 |
| ff_hot 1.92, product | 2.38 (f0 1.33) | 0.47 (f0 0.12) | 3.10 (f0 1.39) | 3.84 (f0 3.07) | 9.8, 5.9 |

L2 now takes about 60% of the f0 loss, LX 20%, L1 15-20% and L3 3%. In the old network LF alone
took 48%.

Peaks across the MIMs in the pa bench's window: C3's halves 3.4 V (ff_cold), C2 1.9 V (tt,
stiff), CS 2.0 V (ff_cold and ff_hot). The onoff bench, whose enable edges overshoot, was run
at ff_cold and ff_hot with VDDB 1.92 V on a scratch copy that reads C2 between N and VDDPA
instead of the old trap's nodes. Over the whole run C3's halves reached 4.36 V (ff_cold) and
3.28 V (ff_hot), C2 2.62 and 2.03 V, CS 2.02 and 2.00 V, CO 2.48 and 2.04 V, and M2's Vdg 3.69
and 2.89 V, with 15.21 and 13.93 dBm in the on-window. The other corners of onoff were not run.
