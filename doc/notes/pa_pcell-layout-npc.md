# pa_pcell layout: npc short of M1's end gate contacts

**What failed.** The kit's KLayout deck (sky130A.lydrc, its FEOL switch on) found two poly
contacts in pa_pcell with 0.09 um of npc past them, against 0.1 um (licon.15): the contacts at
the two ends of M1's gate bar. Magic's DRC in `signoff run signoff/pa_pcell.toml` passed the cell.

**Cause.** finger_pairs in layout/core.py drew the npc over the gate bar's own length, which
ends 0.1 um past the first and last fingers. At L 0.15 um a finger's contact is 0.17 um wide
and overhangs the finger by 0.01 um on each side, so the npc stopped 0.09 um past it.

**Fix.** The npc reaches 0.1 um past the end contacts, wherever that lies beyond the bar: 0.01 um
more at each end of M1's bar. The same deck then found no licon.15 in pa_pcell, pa_ref or
pa_decap. Magic's extraction of all three is unchanged, byte for byte.
tests/test_layout_npc.py checks the enclosure on the three drawn blocks.
