# pa_ref: the core left running with BIAS_EN low

**What failed.** pa_ctrl clears BIAS_EN as soon as EN falls, so an EN pulse of under ~200 ns can
leave BIAS_EN high for 100 ns or less, and it then falls while the start-up's kick is still
running. bias_pulse (pa_top, core extracted, BIAS_EN high for 100 ns from a buf_2-sized buffer,
the 20 mV tone on VDDB, no carrier) now reads every MOS device of pa_ref and VDDB's mean current
with BIAS_EN low, from the operating point and 0.5 us after the disable. On the previous pa_ref
(cda4c03) the core stayed on after the disable at 7 of the 10 points and drew 569-1153 uA from
VDDB with BIAS_EN low (VP at 0.14 V, VCN at 1.58 V and NB2 at 0.08 V at ss_cold, VDDB 1.92). At
tt with VDDB 1.62 the operating point with BIAS_EN low was already in that state (676 uA), and
onoff's EN-low VDDB current at that point in CI's run of cda4c03, 676 uA, is the same state. No
device went past 1.95 V (1.9463 V at worst), because the running mirror held its drains on VDDB.

The pa_ref before 868de1e left NB2 ~0.2 V under VSS for the whole off time (2.14 V across MNC2
at ff_cold), and 868de1e tied NB2 and NA1 to VSS with 3/0.15 switches
(doc/notes/pa_ref-enable-stress.md). The PMOS mirror's drains (PA1, PB2, PR, PB, PK) had no
switch. In a schematic copy where nothing latched, they floated from 0.48 V under VDDB (ff_cold)
to 45 mV over it (ss_cold, VDDB 1.62).

**Cause.** Through MDVB, MNC2 can sink VP into VSS whenever VCN is high, and MP3, whose gate is
VP, raises VCN whenever VP is low. The gate lines are held by 1/0.15 switches (MDVP and MDVPG on
VP, MDVCN on VCN) against 20/1 devices, so the loop of VP, MP3, VCN and MNC2 holds either state
with BIAS_EN low. A disable in mid-kick (VP at ~1.0 V, VCN at 1.84 V) leaves it on. Schematic
copies whose operating point was started from a guess in the on state (VP 0.14 V, VCN 1.58 V)
stayed on at 8 of the 10 points (569-1087 uA).

**Fix.** Step 2 was run on the extracted core and the others on schematic copies, except where a
step says extracted. The stress figures are at ss_cold, ff_cold and tt with VDDB 1.92 unless they
say otherwise.
1. **NB2 on VDDB.** A pfet held NB2 on VDDB instead. Nothing latched, but at the enable VCN's
   rise lifted the released NB2 0.13 V over VDDB before MNC2 conducted (MN2's Vds 2.02-2.06 V).
   Switches on the mirror's drains did not change that.
2. **A keeper on NB2, switches on the drains.** MDVB became a 0.42/1 keeper to VSS, and MDPA1,
   MDPB2, MDPR, MDPB and MDPK (1/0.15, gate BEN) hold the mirror's drains on VDDB. bias_pulse gave
   1.9400-1.9464 V with nothing latched. Copies of the bench with 400-1500 ns enables gave
   2.00-2.03 V, at MDVB's Vgd. There VN and VCN fall within a few ns and drag NB2 to -0.10 V
   through MN2's and MNC2's capacitance while ENB is already at VDDB, and the keeper takes ~3 ns
   to bring it back.
3. **Keeper sizes.** The 800 ns copy and the operating-point guess were run at each size. 0.42/0.5
   gave 1.992-2.023 V and 0.42/0.15 gave 1.974-1.990 V, and neither latched. 1/0.15 gave
   1.949-1.953 V but latched at ff_cold, VDDB 1.92. 1.5/0.15 gave 1.944-1.947 V but latched at
   four points, and in the 100 ns bench at ss_cold. No size does both.
4. **A slower ENB.** With MENP at 0.42/1 the 800 ns copy still gave 1.988-2.014 V at MDVB, and
   the 100 ns bench 1.952-1.955 V, where ENB was kicked over VDDB (MENN's Vds). At 0.42/2 ENB
   went to 1.994-1.999 V in both.
5. **Slower gate lines.** With the 0.42/1 keeper, MDVN and MDVCN at 0.42/1 gave 1.944-1.947 V,
   but on the extracted core VN dipped under VSS while VCN fell (1.9485 V, MPC1's Vds).
   MDVN alone at 0.42/1 gave 2.00-2.01 V. MDVCN alone at 0.42/1 gave 1.944-1.947 V, since it is
   VCN's fall through MNC2's Cgs that drags NB2 down. VCN now falls over tens of ns. That is the
   design.

**Figures now.** In CI's run of 0652cc5 (core extracted), bias_pulse's reference peak is
1.9415-1.9465 V at VDDB 1.92 (ss_cold worst, MPCB's Vds) and 1.6406-1.6456 V at 1.62. VDDB's
current with BIAS_EN low is at most 0.07 uA before and after the pulse, except 2.0-3.6 uA at
ff_hot, which is leakage. ref_stress in onoff is 1.942 V at worst, as before. At tt with VDDB 1.62
onoff's EN-low VDDB current is now 0.2 uA before the first enable, against 676 uA, and its row
figure is 63 uA, which is the current still falling 150-250 ns after the disable. In copies of
bias_pulse with 20, 50, 200, 400, 800 and 1500 ns enables (`signoff sim` on 0652cc5, ss_cold,
ff_cold and tt with VDDB 1.92) the peak is 1.9418-1.9465 V and nothing latches, and with the
operating point started in the on state all ten points come up off. `signoff run
signoff/pa_ref.toml` finds pa_ref DRC and LVS clean, with ref_settle at 0.988-1.166 us, within
0.4 ns of before.

**What else moved.** The added devices changed the order of the mismatch draws, so every mismatch
sample was drawn again. pout_mc's worst ss_hot sample went from 13.012 to 12.988 dBm with the
nominal figure unchanged at 13.061 dBm, and the row is on signoff/pending again
(doc/notes/pout-mc-ss-hot.md). The spur at ff_cold with VDDB 1.92 went from -68.0 to -71.4 dBc.
