# pa_pcell layout: drain capacitance over the load's budget

**What failed.** The first layout of pa_pcell that matched its schematic (layout/core.py) put
352 fF between D and X and 121 fF between D and VG2 in Magic's extraction, where the estimated
wire loads had 40 fF from D to VSS and nothing else. Both count in the drain capacitance that
pa_load's LX resonates at 2f0 (X and VG2 are near ground at RF): the pcell_cd bench gives 0.89 pF
at tt on the schematic with its estimate, which is what the load was tuned for.

**Cause.** M2 is 400 fingers of 5 um at the minimum pitch of 0.79 um. Every drain column (li under
m1, the full finger's height) stands 0.5 um from a source column on each side, and the gate poly
between them is VG2. The met1 columns ran over the whole finger, so each drain column faced two
source columns over ~4 um of met1 as well as li. The drain's met2 strap ran 0.3 um from the gate
bar's strap and 0.3 um from the source's strap, along every row.

**Fix.** Each column's met1 now covers only the part of the finger under its own met2 strap (li
still joins every contact), so drain and source met1 no longer face each other. D to X fell from
352 to 206 fF. The straps were then kept 1 um clear of the gate's strap and 1.2 um apart, which
took D to X to 171 fF and D to VG2 to 103 fF. Narrower met3 columns (3 um or 2 um instead of 7 um)
changed less than 15 fF and were not kept.

What is left is the li columns beside the gates, which every finger of this pitch has: the drawn
cell now gives 1.09 to 1.17 pF at D over tt, ss_cold and ff_hot (drain_cap in
signoff/pa_pcell.toml, against 0.92 pF), so pa_load's 2f0 tank must be tuned for about 0.25 pF
more than the estimate. The same bench shows that the real part of D's admittance at f0 turns
negative at tt and ss_cold (rp_f0_kohm -1.6 and -3.7 kohm, +1.5 kohm on the schematic): D to X
couples the drain back to M1's gate through M1's Cgd. It is small beside the load's ~50 ohm, but
the whole-PA runs on the drawn cell should be watched for it.

Two other faults of the first draw were caught by the checks and fixed on the way. M2's first
row of sources had no via2 to X, because the met3 columns only reached straps lying wholly inside
their span (LVS counted a second nfet_g5v0d10v5 on a floating net). One guard ring round M1 and
M2 crossed the edge of hvi, which Magic refuses as LV tap butting MV tap, and M2's diffusion sat
0.3 um from its taps where thick devices need 0.37 um. M1 and M2 now have a ring each, 0.8 um
apart with hvi's edge between them, joined on met1.

## D's wiring drawn again

**What failed.** drain_cap stayed at 1.09-1.17 pF against 0.92 pF, and the load's 2f0 tank had
to carry the extra 0.25 pF. Magic put 171 fF from D to X, 103 fF from D to VG2 and 24 fF from D
to VSS.

**Cause.** Over M2, D's met3 columns alternated with X's, so every D column lay over X's met2
straps and every X column over D's. D's met2 straps were 1.7 um wide, 1.0 um from VG2's strap
and 1.2 um from X's, and their edges fringe onto the gate fingers and X's li below them. We
measured the share of each layer by extracting scratch copies of the cell with the metal above
one layer removed over M2 and every li column or strap labelled with its net:

| metal left over M2 | D to X (fF) | D to VG2 (fF) |
|---|---|---|
| li columns only | 56.9 | 38.5 |
| li and met1 columns | 61.3 | 47.0 |
| li, met1 and 0.8 um met2 straps | 81.5 | 68.6 |
| the whole cell before | 170.8 | 103.2 |

The li columns are the device's own contacts at its 0.79 um pitch and stay as they are. With
the coupling between D and X, VG2 and VSS taken out of the extracted netlist, pcell_cd gives
0.853, 0.847 and 0.874 pF (tt, ss_cold, ff_hot). The li columns alone add ~95 fF to that, so
0.92 pF cannot be reached with this finger pitch and contact pattern, whatever D's metal does.

**Fix.** D's met2 strap in each row is now 0.6 um wide and placed midway between VG2's strap
and X's (1.65 um from each), and D has no met3 column any more. In each of the three gaps
between X's met3 columns it rises through a 3 um met3 pad on each strap (two via2 and two via3)
to a 3 um met4 column, which runs up to the D bus and joins it through via3. X's metal is
unchanged. The cell passes DRC and LVS (`signoff run signoff/pa_pcell.toml`), and
pa_ref's and pa_decap's GDS are unchanged shape for shape.

| attempt | D's wiring | D to X / VG2 / VSS (fF) | drain_cap tt / ss_cold / ff_hot (pF) |
|---|---|---|---|
| before | met3 columns alternating with X's, 1.7 um met2 straps | 171 / 103 / 24 | 1.138 / 1.173 / 1.087 |
| 1 | 0.8 um straps midway, met3 pads the width of the old columns, 4 um met4 columns | 114 / 81 / 18 | 1.059 / 1.082 / 1.032 |
| 2 | pads and met4 columns 3.4 um | 112 / 76 / 18 | 1.051 / 1.073 / 1.025 |
| 3 | straps 0.6 um | 108 / 73 / 17 | 1.044 / 1.066 / 1.019 |
| 4 | pads and met4 columns 2.2 um | 106 / 71 / 17 | 1.040 / 1.061 / 1.016 |
| kept | attempt 3 with 3.0 um pads and columns | 107 / 72 / 17 | 1.043 / 1.064 / 1.018 |

Attempt 4 was not kept because its pads hold a single via3 each, and the few femtofarads are not
worth D's DC current through 18 vias. The drain capacitance is now 1.02-1.06 pF, 0.11 pF less
than before and still 0.10-0.14 pF over the row. What is left over the floor of the li columns
is mostly D's met2 straps (their edges over the gates and X's li), which every row needs. Under
X's met3 columns D's strap could be carried on met1 instead, which we estimate at ~8 fF and did
not draw. drain_cap stays open with 1.064 pF at ss_cold, and pa_load is tuned for this cell.
