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
is ~18 kohm with 40 uA tails (~4 mV of offset from a 1% tail mismatch), with a 7.7 pF MIM across
it, so the pair's own gm comes through above ~1 MHz, a zero near VDR's pole. The loop crosses near
2 MHz with 53-67 deg of margin over the corners and both VDDB ends (`regloop`), is ~40 dB under
unity at 20 MHz, and two nfet diodes across the bridge let the tails' 80 uA slew the gate on
start-up (doc/notes/predrv-reg-startup.md).
