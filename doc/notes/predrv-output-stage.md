# pa_predrv: output stage for a near-square DRV at ss_hot (G1 short of 0.77 V)

**What failed.** At ss_hot with VDDB 1.62 V the pa bench gave G1 only 0.584 V of fundamental
(10.55 dBm, PAE 25.8%), where a stiff square of VDR's level gives 0.77 V. DRV was close to a
sine (its fundamental 0.677 V against 0.909 V for an ideal square of VDR's 1.428 V).

**Cause.** The input stage drove MPD's ~1.2 pF of gate (320 um of pfet_01v8_lvt at L 0.35)
straight from IN's +-0.55 V sine. AP swung only 0.33-1.23 V and AN 0.02-1.23 V on a 1.43 V
rail, so MPD never had its full gate drive and neither edge of DRV was fast.

**Fix.** A gate stage now sits between the input stage and the driving stage, and MPD is a
pfet_01v8 at L 0.15. With its gate swinging rail to rail it gives about the current of the
low-Vt pfet at L 0.35 for less than half the gate (887 against 864 uA per 10 um at ss_hot, with
9.9 against 22.7 fF of gate; 630 against 869 uA at ss_cold). The gate stage is crossed (AN
drives MPD's gate GP, AP drives MND's gate GN), so the input stage's own skew keeps the driving
stage breaking before it makes, and the existing off pulls (AP to VDR, AN to VSS) turn both
driving devices off through it. The input stage was rebalanced for its new loads with the same
pfet gate area on IN. G1 now reaches 0.732 V at ss_hot, which is still short of 0.77 V. The
row stays open.

## Runs

Every run is the pa bench at ss_hot, VDDB 1.62 V with the core extracted. The runs use a
scratch copy of the bench that also writes IN, AP, AN, GP, GN, DRV and the pre-driver's own VDDB
current, which a 0 V source in the scratch copy of the cell measures ("running" below, without
the reference; for runs 4 and 5 it is VDDB's total less the reference's ~0.2 mW). Sizes are
total widths.

| run | change | G1 f0 (V) | Pout (dBm) | PAE (%) | running (mW) | vdr_reject (dB) |
|---|---|---|---|---|---|---|
| 0 | none | 0.584 | 10.55 | 25.8 | ~10.3 | 31.7 |
| 1 | gate stage added, crossed: MPD pfet_01v8 400 um, MND 140 um; P side's gate stage 120 um pfet / 30 um nfet, N side's 40 / 60 um | 0.268 | 7.14 | 15.3 | - | 33.7 |
| 2 | run 1 with every size in the gate and driving stages x1.4 | 0.050 | -18.5 | -10.5 | - | 24.9 |
| 3 | run 1 with the gate stage rebalanced: P side 80 / 50 um, N side 60 / 40 um | 0.668 | 10.60 | 24.0 | - | 26.1 |
| 4 | run 3 with INV_P halved (32/16 um) and INV_N doubled (64/48 um) | 0.735 | 11.89 | 27.8 | 14.4 | 26.3 |
| 5 | run 4 with the gate and driving stages x1.3 (MPD 520 um, MND 180 um) | 0.749 | 12.08 | 27.2 | 16.4 | 24.6 |
| 6 | run 4 with VDR 2.7% higher (RF1 l 117.5, VDR 1.459 V) | 0.759 | 11.99 | 27.8 | - | 20.9 |
| 7 | run 4 with the pass device x1.5 | 0.736 | 11.90 | 27.8 | - | 26.4 |
| 8 | run 5 with CPG doubled | 0.746 | 12.07 | 27.2 | 16.4 | 23.6 |
| 9 | run 4 with the input stage halved and 0.15 pF of MIM on IN in its place | 0.653 | 11.57 | 27.5 | 12.0 | 29.4 |
| 10 | run 4 with MPD 360 um and MND 130 um (the cell) | 0.732 | 11.84 | 27.9 | 14.0 | 27.6 |

Runs 1 and 2 failed because the P side's gate stage had a strong pfet and a weak nfet. AN, which
is low for most of the cycle and was then loaded by that large gate stage, reached only 1.17 V,
so GP hardly fell and MPD barely turned on (DRV 0.0-0.6 V). The input stage's skew already gives
the break before make, so the gate stage must trip near the middle of its input's swing
(run 3). Run 4 moved width from INV_P, which now drives only the N side's gate stage, to INV_N,
which drives the larger P side.

The running power at tt sets the size. Run 4 drew 18.6 mW at tt, run 5 21.2 mW, run 9 17.5 mW
and run 10 18.0 mW, against the 18 mW budget. Run 9 saved 1.1 mW at tt, but its input stage no
longer switched fully at ss_hot (AP 0.25-1.21 V), and S11 fell to -12.5 dB.

What would reach 0.77 V: G1 follows DRV's fundamental with a ratio of 0.86 (Cc against M1's
input), so 0.77 V needs 0.893 V at DRV, which is 98% of an ideal square of VDR's 1.428 V. That
means edges of ~40 ps from rail to rail into ~1.2 pF. Run 10 is at 93% (0.847 V), and 30% more
width (run 5) buys 2% of G1 for 2 mW at ss_hot. A higher VDR works directly (run 6). However,
VDR's rejection of the 20 MHz tone falls as the chain draws more current (31.7 to 24.6 dB over
runs 0, 4 and 5), and a larger pass device (run 7) or CPG (run 8) does not restore it, so a
higher VDR needs that explained first. We have not yet found the cause.

## The cell at the other corners

The committed cell (run 10 with its wire estimates, and a dummy load 20% larger than before,
`signoff sim signoff/pa.toml BENCH`, no samples):

| bench, corner, VDDB | figures |
|---|---|
| pa ss_hot 1.62 | 11.82 dBm, PAE 27.9%, G1 0.732 V, S11 -14.8 dB, sideband -57.7 dBc, dtau +6.4 ps/V, vdr_reject 27.5 dB |
| pa ss_cold 1.62 | 12.66 dBm, PAE 33.4%, G1 0.713 V, S11 -16.5 dB, sideband -58.6 dBc, dtau +6.4 ps/V, vdr_reject 31.0 dB |
| pa ss_cold 1.92 | 13.16 dBm, PAE 31.3%, G1 0.894 V, S11 -15.4 dB, sideband -65.5 dBc, dtau +3.1 ps/V, vdr_reject 31.0 dB |
| pa ff_hot 1.92 | 14.18 dBm, PAE 30.5%, G1 0.859 V, S11 -20.2 dB, sideband -67.2 dBc, dtau +2.3 ps/V, vdr_reject 27.6 dB |
| pa tt 1.8 (run 10's netlist) | 13.98 dBm, PAE 33.9%, G1 0.817 V, running 18.0 mW |
| pa ff_cold 1.92 (run 10's netlist) | 14.90 dBm, PAE 35.2%, G1 0.860 V, running 20.9 mW |
| vdr_step tt 1.8 / ff_cold 1.92 | predrv_idle_mw 17.2 / 23.5 (17.9 / 24.3 with RDUM w 10) |
| vdr_step ff_hot 1.92 | predrv_idle_mw 22.8 with RDUM w 10 (not run with w 9.6) |
| onoff tt / ss_cold / ff_hot, VDDB 1.92 | predrv_v_pk 1.944 / 1.946 / 1.942 V; on-window 14.07 / 13.14 / 14.19 dBm; M1 Vgd 1.38 / 1.48 / 1.53 V, Vds 1.42 / 1.08 / 1.54 V; EN-low VDDB 4.4 / 4.3 / 6.1 uA |
| regloop ss_cold 1.62 / 1.92, ff_hot 1.62 / 1.92 | pm 68.6 / 69.4 / 65.4 / 66.7 deg; pass gate at 0.39 V at ss_cold 1.62 |
| drvloop ss_cold 1.62 / 1.92, ff_hot 1.62 / 1.92 | pm 94.5 / 97.6 / 97.0 / 97.4 deg, no encirclement |

The dummy load is a resistor, so its current rises at the low-R corners while the chain's does
not. With RDUM at w 10 it drew 24.3 mW at ff_cold, while the chain itself drew 20.9 mW there, so
RDUM is now w 9.6, a little under the chain at tt.

onoff ran with RDUM at w 10 on a scratch copy that also saves GP and GN, with MPE, MNE, MPF and MNF in its
stress list and MPD and MND on their new gates.

M1 with VG2 lifted: a scratch copy of the pa bench with VG2 from a stiff 2.2 V source gave M1's
peaks in the window (Vgs / Vgd / Vds) of 1.33 / 1.53 / 1.41 V at ff_hot and 1.38 / 1.41 / 1.34 V at
ff_cold, both with VDDB 1.92. These are within 1.80 V.

The pass gate sits at 0.39 V at ss_cold with VDDB 1.62 (regloop's operating point), which is at
the bottom of the error amplifier's range. VDR still regulates there (1.424 V) with 68.6 degrees
of margin, but a larger chain would need a wider pass device.

## The pass gate at turn-off, and VDR's start at ss_cold

MPOFF was 1/0.5 um and lifted the pass gate slowly after BIAS_EN fell, so VDDB kept feeding the
dummy load (139-143 uA in onoff's EN-low window at ss with VDDB 1.62). At 4/0.15 um it takes
the gate to VDDB within ~50 ns of EN falling (onoff, ss_cold, VDDB 1.62), and the window's VDDB
current is 3.8 uA there. The figure is 4.3 / 4.4 / 6.1 uA at ss_cold / tt / ff_hot with VDDB
1.92. ss_hot was not run.

VDR's start is unchanged. In the same run, BIAS_EN rises at 1.19 us. VDR leaves 0.1 V at
1.98 us, peaks at 1.52 V near 2.2 us, and is 1.46 V (2.8% high) when DRV_EN rises at 2.44 us.
It settles to 1.42 V by 2.8 us. The delay comes from the target filter, which wakes from VSS,
and from the pair, which needs REF above ~0.7 V. The output stage did not change either of
them.
