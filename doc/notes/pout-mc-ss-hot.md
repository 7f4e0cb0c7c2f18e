# Output power at ss_hot: one mismatch sample 0.002 dB short

**What failed.** With the fourth revision in (the stiff output stage, VG2 from pa_boost, the
merged feed, Ropt 53 ohm at ss), every corner point of the full run meets pout: 13.068 dBm at
ss_hot with VDDB 1.62 is the least. The ten ss_hot mismatch samples of pout_mc give 12.998 to
13.149 dBm, so one sample is 0.002 dB under 13.

**Cause.** ss_hot sits 0.07 dB over the limit, and the bias mismatch spreads the output by about
0.15 dB there (0.12 dB at ss_cold, where the nominal is 13.91 dBm).

**What was tried after the revision.** Each run is the pa bench at ss_hot, VDDB 1.62, nominal
(`signoff sim signoff/pa.toml pa --corner ss_hot --at vddb=1.62 --samples 0`), with 8 ps steps,
in a copy of the project:

| change | VG2 (V) | Pout (dBm) | PAE (%) |
|---|---|---|---|
| none | 2.054 | 13.069 | 29.80 |
| replica 7 um instead of 10 um (VG2 up) | - | 13.066 | 29.50 |
| replica 7 um and a 10 kohm leg (VG2 up further) | - | 13.059 | 29.05 |

VG2 no longer moves the output at ss_hot once it is above ~2.05 V: M2 is not what limits the
swing there. The drive and the load were tried in their own notes. A 1.3 times wider gate and
driving stage gave 0.19 dB more at ss_hot but took vdr_reject to 24.6 dB, under its 26 dB row
(doc/notes/predrv-output-stage.md, runs 5-8), and a lower Ropt takes the network's loss over the
1.0 dB of load_loss (doc/notes/load-merged-feed.md, the Ropt sweep). The row stays open with its
best figure, 12.998 dBm.

**Status.** CI's run of 868de1e gives 13.021 dBm in ss_hot sample 5, and at least 13.03 dBm in
the other nine, so the row is met there. That run is the first after pa_ref's revision for its
enable stress (doc/notes/pa_ref-enable-stress.md). The nominal ss_hot figure is unchanged at
13.06 dBm. Which of that revision's changes moved sample 5 was not run apart.

CI's run of 0652cc5, where pa_ref gained five switches and two of its switches were resized, gives
12.988 dBm in ss_hot sample 3 (13.012 on cda4c03) and 13.023-13.099 dBm in the other nine, with
the nominal ss_hot figure unchanged at 13.061 dBm. Each instance's mismatch draw follows the
netlist's order, so devices added to pa_ref redraw the samples, and the worst of ten falls within
~0.01 dB of the row either way. With another seed (`signoff sim signoff/pa.toml pa --corner ss_hot
--samples 10 --seed 2`) the pa_ref of cda4c03 gives 13.000-13.107 dBm and that of 0652cc5
12.991-13.132 dBm. The row is open again with 12.988 dBm. In that sample the pa bench reads VDR at
1.403 V against 1.423 V nominal and G1's fundamental at 0.710 V against 0.723 V (post logs of
CI's run of 3092be7, whose figures equal 0652cc5's): the low sample is the pre-driver's rail, set
by its regulator's dividers and error amplifier, which the change to pa_ref did not touch.

CI's run of 551725c, where pa_predrv gained two MIMs (CENB on ENB and CBE on BIAS_EN, for the
enable edges on VDDB's crest, doc/notes/predrv-enable-crest.md), gives 13.010 dBm in ss_hot
sample 8 and 13.034-13.101 dBm in the other nine, with the nominal ss_hot figure at 13.063 dBm.
The kit's MIM model draws mismatch as well, so the two added instances drew every later sample
again. The row is met again, by 0.01 dB, and has left signoff/pending; the figure still moves by a
few hundredths of a dB with each change to the netlist.
