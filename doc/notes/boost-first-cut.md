# pa_boost: first cut of the pump and the VG2 leg

pa_boost makes VBST with a cross-coupled doubler run from VDDPA, and sets VG2 from it through a
res_high_po of ~12 kohm into a diode-connected thick replica of M2 (W 10, L 0.5) that stands on
pa_ref's tap VXT. The clock is CLK gated by BIAS_EN in VDDB logic and level-shifted to VDDPA, so
VBST follows VDDPA and not VDDB. With BIAS_EN low a level shifter on VBST turns on a thick pfet
that ties VBST to VDDPA, and the divider's foot opens ~40 ns later. BIAS_OK is REFOK and a
VG2-good detector that reads a copy of the replica's current.

## Tap of the divider

The tap at 0.65 VDDPA gives VG2 near 2.47 V at ss_cold. The replica's source stands at ~1 V, so
its Vgs carries ~0.2 V of body effect (1.27 V at ss_cold and 50 uA, against 1.04 V with the
source at VSS), and its current lifts VXT by I times the ~4.4 kohm Thevenin. The leg needs the
tap after the 13th unit from the top (0.35 VDDPA unloaded, Thevenin ~4.4 kohm as before).

The runs below moved the tap in a copy of cells/pa_ref_core.spice and of the extracted
pa_ref.compact.spice that was never committed. The drawn divider still has its tap at the 7th
unit, so these runs stand for the drawn pa_ref only after that one-line change.

## Results (boost bench, `signoff sim ... boost`, tap 13, core extracted, pump schematic)

| corner | VDDB (V) | VG2 (V) | VBST (V) | settle (us) | VG2 ripple (mV pp) | VG2 with CLK stopped 3 us (V) | peak (V) |
|---|---|---|---|---|---|---|---|
| ss_cold | 1.62 / 1.92 | 2.118 | 2.93 | 1.92 | 0.31 | 1.58 | 3.47 / 3.60 |
| ss_hot | 1.62 / 1.92 | 2.053 | 2.90 | 1.91 | 0.34 | 1.44 | 3.41 |
| tt | 1.62 / 1.92 | 2.215 | 3.22 | 1.59 | 0.50 | 1.52 | 3.79 / 3.83 |
| ff_hot | 1.62 / 1.92 | 2.250 | 3.35 | 1.37 | 0.76 | 1.43 | 3.85 / 3.87 |
| ff_cold | 1.62 / 1.92 | 2.307 | 3.38 | 1.38 | 0.83 | 1.58 | 3.99 / 4.04 |

The settle time is the worst of four windows (the ramp from 0, the re-enable, the restarted
clock, the VDDPA ramp), 1% of VG2's level over 4.5-5 us of the same run, since a pump has no
pumped operating point. The re-enable alone settles in 0.33-0.60 us. The peak is the largest
terminal voltage of any pump device or MIM (rated 5 V): it is MDP1's Vgs at the disable edge,
where DGB kicks 0.5-0.64 V under VSS through MDN2's overlap.

With BIAS_EN low, VG2 falls towards VDDPA through the leg's resistor with a time constant of
230-490 ns (90% in 0.63-1.17 us). It rises by 3-6 mV at the disable edge, because M1 turns off,
X rises and M2's Cgs carries the step onto VG2. With CLK stopped, BIAS_OK falls 330-530 ns
later and VG2 droops under VDDPA (1.43-1.58 V after 3 us), never above its on level. Across the
VDDPA ramp VG2 stays at or under its on level.

The pump alone at ss_cold (1.62 V, plain deck with the same loads) gives VBST 2.95, 2.79, 2.49
and 2.03 V with 0, 50, 100 and 150 uA drawn beside its own ~75 uA. Its supply currents in that
deck are below. The leg and the detector take over half, and their current grows with VBST, so
the pump costs most at ff.

| corner | from VDDPA (uA) | from VDDB (uA) | power (mW) |
|---|---|---|---|
| ss_cold | 160 | 5.0 | 0.27 |
| ss_hot | 165 | 5.0 | 0.28 |
| tt | 268 | 7.9 | 0.50 |
| ff_hot | 378 | 10.2 | 0.75 |
| ff_cold | 441 | 11.0 | 0.87 |

Good initial conditions for the pa bench are VBST = 1.5 vdd + 0.49 and VG2 = 0.64 vdd + 1.05
(within 30 mV of every corner above).

## What failed on the way

1. **VG2 rose when the foot opened.** With the foot switch on BIAS_EN's level shifter at once,
   VXT jumped to VDDPA while VBST still fed the leg, and VG2 rose by 13 mV (tt). The foot's gate
   now follows through ~130 kohm and 0.2 pF, so it opens after VBST has fallen under VG2.
2. **The detector never said good at ss_cold.** A 1 um sense device copied only 1/34 of the
   replica's current there (narrow-width threshold), and OKC stayed at 0.64 V under MKN's
   threshold. It is 2 um now, into ~400 kohm.
3. **VG2 at 0.45 VDDPA (tap 11) was too high and slow.** VG2 reached 2.16 V at ss_cold and
   settled in 2.26 us from the ramp: a 19 kohm leg charges ~30 pF too slowly from VSS. A 12
   kohm leg with 6 pF flying caps and the tap at 13 gives 2.12 V and 1.92 us.
4. **Thin-oxide logic over its rating.** The clock gate's inverter, the VDDPA level shifter, the
   phase drivers and the BIAS_OK gate were thin: at ff with 1.92 V rails their nodes over- and
   undershot by ~0.1 V and they saw 2.03-2.09 V (and a stacked NAND node sat at 2.35 V once at
   ss_cold). Every device of pa_boost is thick-oxide now, so the bench keeps one stress list and
   no thin-oxide row.

## Startup bench

The startup bench (CLK as in the pa bench) was run at ss_cold and ss_hot, VDDB 1.62 V, with the
same tap 13 copy. Its settle_us reads 5 us at both, because it takes VG2's intended state from
an operating point, where the pump does not pump (VG2 1.16-1.17 V there). Against the level at
the end of each window, VG2 settles in 1.92 us (ss_cold) and 1.91 us (ss_hot) from the ramp and
in 0.61 and 0.66 us after the re-enable. VG1 settles in 1.83 and 1.68 us from the ramp in the
same runs.

## pa and psrr benches

The pa bench (its .ic as it stands, tap 13 copy) gave a spur at the clock's offset of -88.5 dBc
at ss_hot and -84.0 dBc at tt (VDDB 1.62 V), with VG2 at 2.052 and 2.214 V in the window, and
11.49 and 13.29 dBm. The psrr bench (CLK at rest, so VG2 sits at its unpumped operating point)
gave 54.3-57.1 dB at VG2 at ss_cold and ff_hot, both VDDB ends. Its row reads 32.57-33.23 dB,
which is VG1's.

## Not run

The onoff bench, mismatch samples, the pa bench at other corners, and any run with the drawn
divider's tap moved in the layout.
