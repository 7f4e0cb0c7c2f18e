# pa_predrv second cut (R2): attempts at a delay that does not follow VDDB - open

**Where it stands.** The candidate in doc/notes/predrv-r2/pa_predrv_r2.spice (attempt 11) meets the 20 ps/V
budget at tt VDDB 1.8 and 1.92 (-0.5, +2 ps/V) and at ff_hot VDDB 1.92 (+1 ps/V), is over it at
VDDB 1.62 (tt -26.5, ff_hot -20.5 ps/V, where its rail sits lowest and follows VDDB most), and does
not work at ss_cold: its nfet path runs from a ~1.2 V rail on which INV_N cannot lift the driving
nfet's gate within the half period there (G1 0.22 V pp; attempt 8, the same structure, gave
-24.5 dBm from the whole PA at ss_cold). DRV's overshoot is back (peak |Vds|, |Vgd| 1.96-2.05 V
at VDDB 1.92, over 1.95 V). Whole PA at tt: sideband -42.4 dBc against the first cut's -36.1 dBc,
still short of -45 dBc though the delay's phase term is now below -75 dBc: what is left is not the
delay (the amplitude term was not measured apart). Not for adoption as it stands.

Candidate: doc/notes/predrv-r2/pa_predrv_r2.spice (subcircuit pa_predrv, same ports) with
doc/notes/predrv-r2/pa_predrv_r2_wires.spice, bench doc/notes/predrv-r2/predrv_delay_r2.sp (benches/predrv_delay.sp with the
second cut's inner nets in its probes and device peaks, plus the top of AN and its change with
VDDB), configuration signoff/scratch_r2.toml (not kept: signoff/pa.toml with [[cell]] overrides of pa_predrv and its wires
overridden, benches pa and predrv_delay_r2). The first cut (cells/pa_predrv.spice) is unchanged.

Figures are from doc/notes/predrv-r2/predrv_delay_r2.sp (`signoff sim signoff/scratch_r2.toml predrv_delay_r2
--corner C --samples 0`): dtau/dV is the delay difference of the runs at VDDB -+ 0.05 V over 0.1 V,
at tt (VDDB 1.8) and ss_cold (VDDB 1.62). "void" means a measure failed (G1 too small for its edge
measures), so the bench printed no figures; the run-1 line of its log is quoted instead. The bench's
DBIAS source is a plain long-L pfet mirror, not pa_ref's cascoded one.

First cut, same bench (benches/predrv_delay.sp), tt: dtau/dV -88 ps/V, G1 1.55 V pp, 10.6 mW
(reproduced); whole PA at tt (signoff/pa.toml, bench pa, VDDB 1.8): pout 14.08 dBm, PAE 35.7 %,
Pdc 68.7 mW, S11 -17.2 dB, sideband -36.1 dBc.

| # | what was changed | tt: dtau/dV, G1 pp, P | ss_cold 1.62: dtau/dV, G1 pp, P |
|---|---|---|---|
| 1 | Remedy (b) as the note put it: both stage-1 inverters on a quiet rail VQ (native follower 300 um from VR = DBIAS's 20 uA in 25 k + diode, 15 pF); AN = INV_N's output (0..VQ); AP = INV_P's output AC-coupled by 5 pF and clamped to VDDB by a thin pfet gated by IN; MPD 320 um, MND 140 um | -100 ps/V, 0.063 V, 1.8 mW | -28.5 ps/V, 0.024 V, 0.8 mW |
| 2 | One self-biased input inverter and two skewed stage-2 inverters on VQ; clamp gated by DRV; VR lowered to 1.14 V | -43.5 ps/V, 0.035 V, 2.2 mW | -110.5 ps/V, 0.0065 V, 0.6 mW |
| 3 | Four-inversion chain on VQ (input inverter 104 um of gate, gain stage, two skewed final inverters), CCP 6 pF, MPD 240 um, MND 100 um | -104 ps/V, 0.18 V, 5.5 mW | void (G1 0.003 V pp) |
| 4 | Clamp a thick-oxide pfet (4/0.5) gated by the gain stage's output | void (run 1: G1 0.20 V pp, AP's top 2.03 V at VDDB 1.75) | void (nothing switches) |
| 5 | Clamp 80 um thick pfet, gain stage rebalanced, follower 400 um | void (run 1: G1 0.04 V pp) | +5 ps/V, 0.002 V, 1.4 mW (meaningless: no swing) |
| 6 | Back to the first cut's two stage-1 inverters on IN: INV_P on VDDB (starving removed, enable nfet in series), INV_N on VQ (48 um pfet under a 64 um enable pfet), MND 120 um | +79 ps/V, 0.13 V, 2.6 mW | -16.5 ps/V, 0.064 V, 1.2 mW |
| 7 | INV_N's enable pfet removed (off: VR pulled to VSS), MPB 96 um | -42.5 ps/V, 1.08 V, 7.7 mW | void (run 1: G1 0.08 V pp) |
| 8 | MPB 128 um, MND 160 um low-Vt | -24.5 ps/V, 1.46 V, 10.2 mW | -118.5 ps/V, 0.12 V, 1.8 mW |
| 9 | No VQ rail: INV_N's pull-up MPB (64 um) from VDDB through a native cascode (200 um) whose gate is VR, so AN's top is ~VR | -56.5 ps/V, 1.52 V, 15.0 mW | -90.5 ps/V, 1.34 V, 9.5 mW |
| 10 | Attempt 9 with MPB 128 um, cascode 400 um, 8 pF on VR | not run | -12.5 ps/V, 0.93 V (moving 2.3 V/V with VDDB), 13.6 mW; AP's top 1.01-1.23 V, so MPD never turns fully off |
| 11 | Attempt 8 (VQ rail for INV_N, MND 160 um low-Vt) with MPB 256 um | -0.5 ps/V, 1.56 V, 11.3 mW | -98.5 ps/V, 0.22 V (does not switch), 2.4 mW |

What was seen:
- A rail from a follower on DBIAS is limited by DBIAS's compliance (VDDB - 0.35 V at VDDB 1.62):
  VR ~1.2 V, VQ 1.15-1.25 V. At ss_cold (thresholds ~0.65-0.75 V) stages on such a rail do not
  complete their swing at 2.4 GHz with the sizes tried (attempts 2-8 and 11 at ss_cold); at tt
  they do only when the rail drives one gate (attempts 7, 8, 11).
- The follower rail is not quiet: VQ moved 0.09-0.14 V/V with VDDB at tt and 0.17-0.31 V/V at
  ss_cold (the native's short channel, L 0.5 being the kit's only length, and the bench's DBIAS
  source near its compliance at VDDB 1.57).
- AC coupling AP with a DC restorer: an IN-gated thin pfet leaks in AP's low phase and a DRV-gated
  one latches (DRV stuck low keeps it on); a thick pfet gated by the gain stage is on during AP's
  falling edge, so it is either too slow to restore (4 um: ~100 ns, AP 0.28 V above VDDB after
  300 ns) or fights the edge (80 um). Not solved.
- Moving only the nfet path (AN) off VDDB halves the tt figure (attempt 8: -24.5 ps/V with G1
  1.46 V pp) because the delay is the mean of DRV's two edges and the falling edge now slows with
  VDDB; the rising edge (INV_P, MPD on VDDB) still speeds up.
- A cascoded pull-up from VDDB (attempt 9) works at ss_cold but AN's top does not reach VR within
  the half period, so it moves 0.84 V/V with VDDB and the figure stays near the first cut's
  (-90.5 against -111 ps/V at ss_cold; -56.5 ps/V and 15 mW at tt).

## Attempt 11 at every corner (the candidate in doc/notes/predrv-r2/pa_predrv_r2.spice)

doc/notes/predrv-r2/predrv_delay_r2.sp, `--at vddb=V` (runs at V -+ 0.05 V); first cut's dtau/dV from
doc/notes/predrv-vddb-delay.md. Peaks are the mean of the two runs, as the bench prints them.

| corner, VDDB | dtau/dV (first cut) | G1 pp | predrv DC | VQ, dVQ/dVDDB | peak Vgs / Vds / Vgd |
|---|---|---|---|---|---|
| tt 1.62 | -26.5 ps/V (not run) | 1.35 V | 9.2 mW | 1.18 V, 0.26 | 1.64 / 1.67 / 1.71 V |
| tt 1.80 | -0.5 ps/V (-86.5) | 1.56 V | 11.3 mW | 1.21 V, 0.15 | 1.82 / 1.87 / 1.89 V |
| tt 1.92 | +2 ps/V (not run) | 1.66 V | 12.4 mW | 1.23 V, 0.12 | 1.94 / 1.99 / 2.01 V (over) |
| ss_cold 1.62 | -98.5 ps/V (-111) | 0.22 V (does not switch) | 2.4 mW | 1.17 V, 0.31 | 1.65 / 1.68 / 1.74 V |
| ss_cold 1.92 | +216.5 ps/V (-96), meaningless | 0.12 V (does not switch) | 2.7 mW | 1.23 V, 0.11 | 1.94 / 2.02 / 2.05 V (over) |
| ff_hot 1.62 | -20.5 ps/V (-87.5) | 1.34 V | 10.6 mW | 1.19 V, 0.22 | 1.64 / 1.65 / 1.65 V |
| ff_hot 1.92 | +1 ps/V (-49) | 1.64 V | 14.6 mW | 1.24 V, 0.12 | 1.94 / 1.96 / 1.95 V (over) |

Whole PA (bench pa, signoff/scratch_r2.toml), tt, VDDB 1.8: pout 14.14 dBm, PAE 35.5 %, Pdc
70.4 mW, S11 -16.7 dB, sideband -42.4 dBc (first cut: 14.08 dBm, 35.7 %, -36.1 dBc, run before the
pa deck gained its .nodeset; attempt 11's figures are the same before and after). At
-0.5 ps/V the phase term pi f0 (dtau/dV) a is below -75 dBc, and attempt 8 (-24.5 ps/V, phase term
-48.6 dBc) gave -42.3 dBc: the -42.4 dBc that remains is then most likely the amplitude side (not measured
apart). G1's swing moves with
VDDB by ~1 V/V at tt (1.51 -> 1.61 V pp between 1.75 and 1.85 V), since DRV still swings from VSS
to VDDB (remedy (b) keeps that swing for the output power); the architecture's budget puts this
gate-swing AM term near -44 dBc. Meeting -45 dBc needs that term addressed too (a DRV swing that
does not follow VDDB, which is remedy (a) and costs output power), besides a working ss_cold.
At ss_cold, VDDB 1.62 (bench pa with its .nodeset on the reference's loop): attempt 11 gives
pout -24.4 dBm, Pdc 3.6 mW, sideband -13.1 dBc, G1 0.83 V pp around 0.77 V, against the first
cut's 11.1 dBm, 43.9 mW, PAE 27.1 %, sideband -27.1 dBc on the same bench. A Pdc of 3.6 mW with G1
swinging means M1/M2 carry almost nothing, so the bias is likely off as well: the candidate's
DBIAS load (VR ~1.25 V at ss_cold) sits at pa_ref's compliance limit there (VDDB - 0.34 V), and
whether it holds the reference in its zero-current state was not checked (DBIAS, VG1, VG2 not
probed). The pre-driver bench, with its stand-in mirror's 20 uA into DBIAS, already fails there on its own.

## Next

- The nfet path needs a higher quiet level at ss_cold than a follower on DBIAS can give
  (VR <= VDDB - 0.35 V = 1.27 V at VDDB 1.62, VQ ~1.17 V): an LDO with a pfet pass device from VDDB
  (headroom ~0.15 V, VQ ~1.45 V) and a reference from pa_ref, its VDDB rejection at 20 MHz checked,
  is the next thing to try; the follower's own VDDB dependence (0.12-0.31 V/V here, the native's
  L 0.5) also goes away in a loop.
- DRV's overshoot with the 160 um low-Vt MND: slow AN's fall (MNB) as the first cut did for its
  turn-off edges, and print the peaks per device.
- The amplitude term of the sideband, measured apart from the phase term in the pa bench.

## Attempt 8 at every corner

doc/notes/predrv-r2/predrv_delay_r2.sp, `--at vddb=V` (runs at V -+ 0.05 V). First cut's dtau/dV from
doc/notes/predrv-vddb-delay.md for comparison. Peaks are the mean of the two runs, as the bench
prints them; the rating is 1.95 V.

| corner, VDDB | dtau/dV (first cut) | G1 pp | predrv DC | VQ, dVQ/dVDDB | peak Vgs / Vds / Vgd |
|---|---|---|---|---|---|
| tt 1.62 | -31 ps/V (not run) | 1.35 V | 8.7 mW | 1.19 V, 0.27 | 1.64 / 1.67 / 1.68 V |
| tt 1.80 | -24.5 ps/V (-86.5) | 1.46 V | 10.2 mW | 1.23 V, 0.14 | 1.82 / 1.87 / 1.86 V |
| tt 1.92 | -33 ps/V (not run) | 1.34 V | 10.2 mW | 1.24 V, 0.12 | 1.94 / 2.00 / 1.99 V (over) |
| ss_cold 1.62 | -118.5 ps/V (-111) | 0.12 V (does not switch) | 1.8 mW | 1.18 V, 0.31 | 1.65 / 1.69 / 1.70 V |
| ss_cold 1.92 | +23 ps/V (-96) | 0.11 V (does not switch) | 2.4 mW | 1.24 V, 0.11 | 1.94 / 2.02 / 2.02 V (over) |
| ff_hot 1.62 | -21.5 ps/V (-87.5) | 1.35 V | 10.0 mW | 1.20 V, 0.22 | 1.64 / 1.65 / 1.65 V |
| ff_hot 1.92 | +4 ps/V (-49) | 1.64 V | 13.9 mW | 1.25 V, 0.13 | 1.94 / 1.97 / 1.95 V (over) |

Whole PA (bench pa, signoff/scratch_r2.toml): tt, VDDB 1.8: pout 14.07 dBm, PAE 35.3 %, Pdc
69.6 mW, S11 -20.0 dB, sideband -42.3 dBc (first cut -36.1 dBc); ss_cold, VDDB 1.62: pout
-24.5 dBm, PAE -28 %, sideband -13.0 dBc (the pre-driver does not switch).

G1's swing falls as VDDB rises at tt (1.48 -> 1.45 V pp between 1.75 and 1.85 V; 1.42 -> 1.26 V
between 1.87 and 1.97 V): MND's fixed gate drive no longer completes DRV's fall at the top of the
range. DRV's overshoot past the rails (the first cut's fix in doc/notes/predrv-drv-overshoot.md)
is back with the 160 um low-Vt MND: peak |Vds| 1.97-2.02 V at VDDB 1.92.
