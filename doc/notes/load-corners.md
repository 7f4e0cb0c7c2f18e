# The load's harmonic targets do not hold at the MIM corners

**What failed.** The load rows ask for |Z(2f0)| >= 3 Ropt and |Z(3f0)| <= Ropt/10 at M2's drain
at every corner, and Z(f0) within 15 degrees of real. The first cut met none of the three at the
slow corners (loadz: angle -23 to -24 degrees, z2 2.53-2.68, z3 0.48-0.50 at ss; z2 1.66 at
ff_cold), and no network of this topology that we found meets z2 and z3 at all five corners.

**Cause.** The kit's MIM capacitance moves by +11.5% at the ss corners and -11% at the ff
corners, and every capacitor of the network moves with it, while the drain capacitance (0.92 pF,
MOS) does not. Two effects follow.

- A series 3f0 trap with coil L3 detunes by about 0.11 w3 L3 of reactance at either corner,
  on top of its Q-15 loss of w3 L3 / 15, so |Z(3f0)| is at least ~0.13 w3 L3. Ropt/10 at
  every corner needs w3 L3 <= 0.76 Ropt, i.e. C3 of 0.4 pF or more at Ropt 55-70 ohm.
- That C3 sits at the drain at 2f0 as 9/5 C3 of extra capacitance, with a loss conductance of
  about 0.1 / (w3 L3), and its own 11% shift detunes the 2f0 tank by ~0.17/Ropt of susceptance.
  With LX's Q-15 loss added, the 2f0 open could reach only ~3.5 Ropt at the corners even with
  no drain capacitance and a lossless M2; with the drain capacitance's share of LX and M2's
  output conductance (0.2-1.6 mS at 2f0) it comes out near 2-2.5 Ropt, against 3 Ropt.

The f0 angle has the same origin: the 2f0 trap at P carries 4/3 w0 CPT of susceptance at f0,
which LF cancels; 11% of it turns Z(f0) by about +-12 degrees between ss and ff. A larger LPT
(smaller CPT) moves less but shorts P less well at 2f0.

**Fix (partial).** The network is now centred on the two MIM corners rather than on tt, with
design/loadnet.py's corner model (pa_pcell's measured drain admittance at each corner, MIMs at
their corner values), and the angle is held inside 15 degrees at every corner. The harmonic rows
stay open with their best figures. The topology is kept: a shunt coil for the 2f0 open would
lose more at f0 (doc/notes/load-topology.md), and the traps' MIM shift is the limit whatever
carries the 2f0 open.

| attempt | network | loadz angle (deg) | z2 / Ropt | z3 / Ropt | Ropt (ohm) | pa ss_hot, VDDB 1.62 |
|---|---|---|---|---|---|---|
| first cut | centred at tt, Ropt 52 | -24 to -8 | 1.66-2.91 | 0.14-0.50 | 42-61 | 10.67 dBm, 23.2% |
| 1 | corner search, Ropt ~70 at ss, z2 and z3 weighted at every corner | -10 to 13 | 1.82-2.25 | 0.14-0.28 | 67-88 | 10.49 dBm, 24.2% |
| 2 | corner search, Ropt ~66 at ss, efficiency weighted; LF and LX trimmed | -12 to 13 | 1.69-2.13 | 0.14-0.27 | 60-80 | 10.88 dBm, 25.3%; tt 13.07 dBm, ff_hot (1.92) 13.09 dBm |
| 3 | corner search, Ropt ~52 at ss, network efficiency 0.71-0.72 in the model | -13.2 to 11.8 | 1.88-2.52 | 0.11-0.21 | 52-65 | 10.97 dBm, 24.9%; tt 13.72 dBm, ff_hot (1.92) 13.88 dBm |
| 4 | corner search from attempt 3, Ropt ~58 at ss, z3 weighted at tt, efficiency 0.73 in the model | -10.2 to 12.0 | 1.66-2.54 | 0.13-0.24 | 57-70 | 11.17 dBm, 26.7%; tt 13.67 dBm, ff_hot (1.62) 13.17 dBm |
| 5 (kept) | attempt 4 with LF 1.157 -> 1.192 nH, 3 degrees more capacitive for ff_hot | -12.8 to 8.7 | 1.67-2.61 | 0.13-0.24 | 55-70 | 11.17 dBm, 26.5%; tt 13.76 dBm, ff_hot (1.62) 13.31 dBm |

loadz figures come from `signoff sim signoff/pa.toml loadz --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`
and the pa figures from `signoff sim signoff/pa.toml pa --corner C --samples 0 --at vddb=V`,
each at the netlist of that attempt (attempt 1 with VG1's replica at 15 um, which was then put
back). Attempt 2 shows why the higher Ropt was dropped: its network efficiency (0.69 in the
model) cost about 1 dB at tt and ff, where the stage is voltage-limited, for 0.1 dB at ss.

With the kept network, z2 is best at tt (2.61) and worst at ff_hot (1.67), z3 best at ss_cold
(0.134) and worst at ff_cold (0.239). Attempt 3 had the better worst figures (1.88 and 0.207),
but attempts 4 and 5 give 0.2 dB and 1.6 points of PAE more at ss_hot, where the locked rows
are missed, so they were kept. The rows load_2f0_open and load_3f0_short stay unmet with those
figures. Attempt 4's values come from `python3 design/loadnet.py --search --ropt 58 --rtol 5
--angle 13.5 --z2 2.4 --z3 0.15 --seed 3`, started from attempt 3's network; attempt 5 moved
LF by hand after the pa bench at ff_hot.
