# pa_predrv regulator: offset and slew of a low-gm error amplifier

**What failed.** Three drafts of the regulator's error amplifier, in turn.

1. To keep the loop's unity gain below VDR's own pole (the chain's ~5 mS against ~2.4 nF,
   ~300 kHz) while the pass gate's ~20 pF is the dominant pole, the amplifier's gm has to be
   ~2 uS. The draft bridged the pair's sources with 0.5 Mohm and ran 20 uA tails on each source
   (nfet diodes across the bridge for slewing). VDR sat 2.3% low at ff_hot with 52 dB of loop gain
   (`regloop`, VDR 1.596 V against 1.68 V): 41 mV of offset at the sense input.
2. With 2 uA tails (offset a few mV) the amplifier can move the pass gate at only ~0.1 V/us, and
   a booster that pulled the gate down at 20 uA while VDR sat >3% low was added for start-up.
   In predrv_push the carrier's start (the chain's current steps from ~1.8 mA at its operating
   point to ~6 mA) sagged VDR by 7.5% in 100 ns at tt; the booster pulled the gate down and VDR
   overshot to 1.72 V (tt), 1.84 V (ff_hot) and 1.56 V (ss_cold) against 1.58, 1.68 and 1.42 V,
   and came back at ~2 mV/us.
3. The booster also fired on ordinary load steps: a 1.4 mA step (VDR down 1.8%) set it off
   through the booster pair's own transient, and VDR overshot to 1.66 V against 1.575 V at tt.

**Cause.** A tail mismatch ΔI flows through the bridge and appears as ΔI R/2 at the input: with
a high current and a low gm the ratio I/gm, and with it the offset, is large. The slew rate of
the gate (I/Cg) and the loop's unity gain (gm/Cg) are tied the same way, so a single low-gm stage
is either slow to slew or offset. A one-sided booster leaves the gate too low when it lets go.

**Fix.** The loop no longer needs to cross below VDR's pole, and there is no booster. The bridge
is ~13 kohm with 40 uA tails (~3 mV of offset from a 1% tail mismatch), with an 11 pF MIM across
it, so the pair's own gm comes through above ~1.1 MHz, a zero near VDR's pole. The loop crosses
at 2-3 MHz with 55-61 deg of margin over every corner and both VDDB ends (`regloop`), and two
nfet diodes across the bridge let the tails' 80 uA slew the gate on start-up
(doc/notes/predrv-reg-startup.md). The bridge sets how fast a sag is pulled back, which the pa
bench sees: it starts from the operating point with the chain idle, and the carrier's start
steps the chain's current by ~5 mA. At ss_cold, VDDB 1.62 V, with 18 kohm and 7.7 pF VDR was
still 4.9% low at 400 ns and the pa bench's sideband read -41.9 dBc; with 9 kohm and 15 pF, 2.0%
and -56.0 dBc, but 44 deg of margin at ss_cold with VDDB 1.92 V; with 13 kohm and 11 pF, 3.0% and
-48.4 dBc.
