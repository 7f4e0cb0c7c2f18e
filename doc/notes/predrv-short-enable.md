# pa_predrv: the error amplifier's pair at 2.21 V after a short enable

**What failed.** pa_ctrl clears BIAS_EN as soon as EN falls, so an EN pulse of under ~200 ns can
leave BIAS_EN high for 100 ns or less. The bench bias_pulse (pa_top, core extracted, BIAS_EN
high for 100 ns from a buf_2-sized buffer on VDDB, DRV_EN low, the 20 mV tone on VDDB, no
carrier) reads every thin device of the pre-driver. On the previous pa_predrv (7964fb6) it gave
2.213 V at ss_cold with VDDB 1.92 (MN2's Vds), 2.069 V at ff_cold and 2.015 V at tt with VDDB
1.8, against 1.95 V. startup and onoff disable the bias only after microseconds, when S1 and S2
sit ~0.27 V above VSS, so predrv_stress never saw it.

**Cause.** 100 ns after BIAS_EN rises, FBD and REF are still near VSS and the pair is off, so S1
and S2 are held by nothing but the tails' drains. When BIAS_EN falls, MBX pulls DBIAS down by
~0.9 V in ~13 ns, and MT1's and MT2's gate capacitance (~0.7 pF to each source) drags S1 and S2
to -0.27 V. MPOFM and MPOFF hold PM and PG at VDDB meanwhile, so MN1 and MN2 carry VDDB's peak
plus the undershoot. A second, smaller fault showed up once the first was gone: the bench's
BIAS_EN rise fell at a phase of the tone where VDDB is at 1.92 V, and MPJ's and MNJ's Cgd kicked
BENB 35 mV above VDDB before the inverter switched, which put MBX's and MPRS's gates at 1.955 V.
onoff's BIAS_EN rise fell at another phase and showed 1.944 V there.

**Fix.** Each step was run with bias_pulse at the five corners with VDDB 1.92 V unless it says
otherwise. Step 4's pulse lengths come from copies of the bench with BIAS_EN high for 20-800 ns.
1. **Switches on S1 and S2.** MSX1 and MSX2 (2/0.15, gate BENB) hold the sources on VSS while
   off. This gave 1.952-1.955 V, now at MBX's gate (BENB's kick).
2. **RC on BENB's inverter.** BIAS_EN reaches MPJ and MNJ through 10 kohm and 0.2 pF (BJ), as in
   pa_ref. BENB now stays within VDDB. This gave 1.949-1.958 V, because S1 and S2 still dipped
   20 mV as DBIAS fell.
3. **Wider switches, slower DBIAS.** MSX at 6 um gave 1.946-1.955 V, since the switches' own
   charge kicked S1 15 mV under VSS as BENB fell at the enable. MSX back at 2 um with MBX at L 1
   (DBIAS falls over ~25 ns) gave 1.9455-1.9464 V, and 1.645-1.646 V at VDDB 1.62.
4. **The other pulse lengths.** At 20, 50 and 200 ns the figure stayed within 1.9463 V. At 400 ns
   it was 1.951 V at ss_cold and 1.965 V at ff_cold (MSX1's Vgd). There the loop had started, S2
   stood ~0.2 V above S1, and MSX2 pulled S2 down faster than CBR's 11 pF let S1 stay, so S1 went
   to -44 mV.
5. **Joined sources.** MSXE (4 um, gate BENB) across S1 and S2 removed that, but its charge took
   S1 and S2 17-20 mV under VSS at the enable, and the figure rose to 1.956-1.959 V (three
   corners).
6. **Capacitance on the sources.** CS1 and CS2 from S1 and S2 to VSS take the switches' charge.
   With 2 pF and a 2 um MSXE the figure was 1.943-1.946 V, and S1 still went to -15 mV after a
   400 ns pulse at ff_cold. With 4 pF (45 um squares) and a 6 um MSXE, S1 and S2 dip ~2 mV at the
   enable and ~6 mV at the disable, and stay above VSS after a 400 or 600 ns pulse (ss_cold,
   ff_cold). That is the design now.

**Figures now.** In CI's run of b5c0e1e, bias_pulse gives 1.9416-1.9460 V at VDDB 1.92 (ff_cold
worst, MPOFM's Vgd as BIAS_EN undershoots VSS at its fall, with MN1's Vds 0.2 mV under it) and
1.6411-1.6439 V at VDDB 1.62. In scratch copies of the bench, pulses of 20, 50, 200, 300, 400, 600
and 800 ns at ss_cold and ff_cold with VDDB 1.92 gave 1.9413-1.9456 V. The least margin is held by
devices that carry VDDB's crest with the tone (1.94 V) plus a few millivolts of the edges. onoff's
predrv_v_pk is now 1.9418 V at worst (ff_hot, VDDB 1.92), against 1.9436 V before.

**What else moved (CI's run of b5c0e1e against that of fe7022d).** reg_loop is 65.0-67.5 degrees
(64.3-68.9 before). At ss_hot with VDDB 1.62, Pout is 13.061 dBm (13.062), the sideband -57.27 dBc
(-57.13) and vdr_reject 27.57 dB (27.47). vdr_reject's worst is 26.17 dB at ff_hot, VDDB 1.62
(26.20). The worst mismatch sample gives 13.012 dBm (13.021). The spur and the sideband at ff_cold,
VDDB 1.92 got worse, from -72.1 to -68.0 dBc and from -69.6 to -67.3 dBc (the pa bench on 7964fb6
and on b5c0e1e at that point). That is now the spur's worst point, against the -60 dBc row. In
copies run at that point, the design without CS1 and CS2 gave -70.6 and -68.5 dBc, and CS1 and CS2
without the three switches gave -69.6 and -67.3 dBc, so both parts take a share. The planted fault
predrv_cbr_small, with CS beside the bridge, now gives 40.9-44.2 degrees at the ten points, against
29.6-35.8 before, and it is still caught.
