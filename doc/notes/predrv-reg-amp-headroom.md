# pa_predrv regulator: the first error amplifier left the pass device fully on

**What failed.** The regulator's first draft (nfet pair with the sense input on VDR itself, a
pfet_01v8 8/2 mirror load) gave VDR = 1.796 V at tt with VDDB 1.8 V: the pass gate sat at 0.51 V,
the pass device fully on, and the loop did nothing (scratch operating point of pa_predrv with a
20 uA DBIAS, `signoff sim` at tt).

**Cause.** pfet_01v8's threshold rises steeply with L. Measured VSG at 10 uA for 8 um of width
(tt / ss_cold / ff_hot): L 2 um 1.30 / 1.38 / 1.21 V, L 0.5 um 1.09 / 1.21 / 0.97 V, L 0.15 um
0.72 / 0.95 / 0.47 V; pfet_01v8_lvt at L 0.5 um 0.53 / 0.74 / 0.34 V. The mirror's diode needed
1.3 V from VDDB, so its node and the pass gate both sat near 0.5 V, under the nfet pair's sources
(a sense input at VDR ~1.5 V puts them near 0.9 V): both input devices ran in triode. The pass
device itself (6 mm at L 0.5) needs VSG 1.09 / 1.21 / 0.97 V at 6 mA, so its gate sits only
~0.4 V above VSS at ss_cold with VDDB 1.62 V.

**Fix.** The pair senses 0.56 of VDR through a res_high_po divider (the target is scaled to
match, same resistor width), which puts the pair's sources ~0.2 V above VSS and leaves room for a
pass gate down to ~0.4 V; the pair and the mirror are low-Vt, the mirror cascoded (its first
cascode bias left the mirror at 0.26 V and in triode at ff_hot, 58 uS of gds: the bias now keeps
~0.3 V across it).
