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
