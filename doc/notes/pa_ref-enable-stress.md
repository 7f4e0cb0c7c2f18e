# pa_ref: thin-oxide devices over 1.95 V at BIAS_EN's edges

**What failed.** With the drawn core and BIAS_EN from a buf_2-sized buffer on VDDB, devices
inside pa_ref reached 2.20 V at ss_cold with VDDB 1.92 V (MENP's Vds as BIAS_EN fell, ENB at
-0.28 V) and 2.11 V as it rose (ENB at VDDB + 0.17 V). No bench read pa_ref's own devices, so
onoff and startup passed. Every enable and disable did it, with or without the carrier. The row
ref_stress, which onoff now reads from every MOS device of the extracted pa_ref, gives 2.2195 V
(MENP's Vds) on the previous pa_ref at ss_cold, VDDB 1.92 (`signoff sim` onoff on a copy of
f39d3bf with the row added).

**Cause.** There were four causes, and each was found once the one before it was gone.
- The met3 spine and the met2 channel tracks ran BIAS_EN beside ENB, VOK and BIAS_OK beside OKB,
  and BIAS_OK beside S, with 16-20 fF between each pair. ENB and OKB come from minimum inverters,
  OKB's pull-up was a 0.42/2 pfet, and S floats while BIAS_EN is high, so the neighbour's edge
  carried each of them past its rail.
- Without the drawn couplings the schematic still reached 2.10-2.17 V. With the core off, VN and
  VCN fall fast and leave NA1 and NB2 floating ~0.2 V under VSS, while VP sits at VDDB across MNC2.
- OKB was still 60 mV over VDDB, because the long pfet of INV1 had its gate on VOK. In triode its
  channel coupled VOK's rise under the kick into OKB, which it held only weakly.
- The buffer's 100 ps edges overshoot its own rails by 20-40 mV through its Cgd, and every switch
  gate on BIAS_EN saw that.

**Fix.** Each of these was run in a scratch deck (pa_top, BIAS_EN and DRV_EN from buf_2-sized
buffers, the tone on VDDB, no carrier, 2.5 us). The figures are the worst of ss_cold, ff_cold,
tt, ss_hot and ff_hot, all at VDDB 1.92 V.
1. **RC enable, cascode-source switches, CVOK.** The switches take BIAS_EN through a res_high_po
   as BEN. MDVA and MDVB tie NA1 and NB2 to VSS while off, and a 1 pF MIM slows VOK. The schematic
   then gave 1.947-1.959 V. The rest was OKB, through INV1's pfet, and BIAS_OK, which pa_boost's
   input stage kicked 40 mV over VDDB when its VG2 detector switched first at the disable.
2. **Fixed pull-up in INV1, stiff INV2.** INV1's pfet now has its gate on VSS, and INV2 is 2/4 um
   (was 0.65/1). MDVA and MDVB are 3 um. The schematic gave 1.942-1.943 V, the rails plus the
   tone.
3. **Spine reordered, extracted.** Every switching line was given a neighbour that looked quiet
   (VCN, VN, VCP, the mirror drains). This gave 2.03-2.12 V. At the kick nothing but the rails is
   quiet: VCN rises 1.9 V in 20 ns and VP falls as far. BEN, behind 40 kohm, took 110 mV from
   BIAS_OK.
4. **VSS shields.** Every track and spine line of ENB, S, KS, OKB, BEN and BIAS_OK now has a VSS
   shield on each side that is not a rail. This gave 1.942-1.962 V. BEN still took 14 mV from
   BIAS_OK, through the 1.15 fF between their device stubs in the rows. Moving BIAS_OK's spine
   line and growing CS to 0.2 pF left 1.943-1.954 V.
5. **Rows parted, BEN stiffer.** BIAS_OK's inverters now stand apart from the switches on BEN,
   and BEN is 10 kohm with a 0.2 pF MIM (CBEN). This gave 1.942-1.943 V at ss_cold, ff_cold and
   ff_hot.
6. **CPIN.** Behind RBEN the pin carried ~27 fF instead of ~66 fF, and its faster edges raised
   the pre-driver's peak in onoff to 1.949 V (MBX, ss_cold, VDDB 1.92). A 45 fF MIM on the pin
   restores the load.

With all six, `signoff sim signoff/pa.toml onoff` at the five corners and both VDDB ends (core
extracted) gives ref_v_pk 1.9415-1.9421 V at VDDB 1.92, as CI's run of 868de1e does. The worst is MDVG1's Vgd with EN low,
which is ENB at VDDB over VG1 at VSS at the tone's peak. The same run gives 1.6417-1.643 V at VDDB
1.62. predrv_v_pk is 1.9436 V at worst (tt, VDDB 1.92), against 1.946 V before. Against the
previous full run, the on-window output moved by at most 0.003 dB and M1's, M2's and the MIMs'
peaks by at most 8 mV. The pump's peak is 29-36 mV lower.

pa_boost's own BIAS_OK is not part of this fix. Its thick output stage swings from -0.16 V to
2.08 V at its edges, into pa_ctrl's input gate (onoff, ss_cold, VDDB 1.92). That is listed in
signoff/pending.
