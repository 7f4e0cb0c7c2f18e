Design review table
===================

The plan went through four review rounds: R1-R12 on the first plan, four cases found by a
second read of it, R13-R18 after the first transistor cut, R19-R23 on how the pre-driver's quiet
rail is made and R24-R28 on the fourth revision, which makes the power at the slow corner. Each finding is listed here with its severity, the fix (or why there is
none), the run that shows it and its status. Severity is **high** where a binding row or a
device's rating is at stake, **medium** where a budget, a margin or the proof of a row is, and
**low** otherwise.

Status is **met** (the run shows it), **open** (run, not met; the row is on ``signoff/pending``
with its best figure) or **not yet run** (the part is not built). "Full run" is
``signoff run signoff/pa.toml``: pa_pcell, pa_ref and pa_decap are extracted from their layout
and the rest is schematic, at the five corners with VDDB at both ends, and with the
specification's mismatch samples. Every figure here is from the last full run (CI's, on clean
clones of b845a48 and 86fdbbd, which printed the same figures, with the pa bench at 8 ps steps)
unless it says otherwise. Figures that the revisions of the reference and the pre-driver for
their enable stress moved (F1-F3) are from CI's run of 0652cc5, and F4's from CI's run of
551725c. A run written ``BENCH C vddb V`` is ``signoff sim signoff/pa.toml BENCH --corner C --samples 0 --at vddb=V``.

First round, R1-R12
-------------------

.. list-table::
   :header-rows: 1
   :widths: 12 24 7 22 17 18

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - R1 load line and feed
     - Two load lines at once (Ropt 130 ohm with 65 mW of drain DC); a Q-15 choke of 5 Ropt
       drops 1.3 V in the feed.
     - high
     - Ropt 65-80 ohm at ss_cold; no separate choke, DC through the f0 match's shunt coil at P.
     - pa bench: pout_dbm, pdc_mw, load_dc_drop_v at ss_cold
     - met at the corner points: Pout 13.06 dBm worst (ss_hot VDDB 1.62), 14.96 dBm and 88.5 mW at
       tt, with Ropt chosen again at 52.6-58.9 ohm (loadz, R24) and load_dc_drop_v 111-155 mV;
       pout_mc 13.010 dBm worst (ss_hot sample 8, CI's run of 551725c)
   * - R2 ripple sidebands
     - The pre-driver's delay moves 65-100 ps/V on VDDB, giving -36 to -40 dBc against -45.
     - high
     - The pre-driver runs from a quiet regulated rail VDR (R13, R19-R23).
     - pa bench sideband_dbc at every corner and VDDB end; g1_dtau_ps_per_v in the same run
     - met: sideband_dbc -57.3 dBc worst (ss_hot VDDB 1.62), -59.4 at tt VDDB 1.62;
       g1_dtau_ps_per_v -5.0..+6.3 ps/V (row predrv_dtau)
   * - R3 drain capacitance and the 2f0 open
     - M2's drain capacitance limits a Q-15 coil's 2f0 open; wide M2 and a high 2f0 open fight.
     - medium
     - Harmonic targets stated at D with pa_pcell in place; the 2f0 open by a series LX to a node
       shorted at 2f0 (doc/notes/load-topology.md).
     - loadz: z2_over_ropt, z3_over_ropt, z1_angle_deg at every corner
     - open: z2_over_ropt 1.34-1.84 against 3, z3_over_ropt 0.12-0.22 against 0.1 with the
       drawn cell's 1.02-1.06 pF (pending); z1_angle_deg -13.0..+5.4 (met)
   * - R4 cascode node charge
     - Node X's ~2.8 pF costs >= 3 mW a cycle.
     - medium
     - A budget line for X; M2 sized for the least total of its losses.
     - pa bench: loss_m2_mw, loss_m1x_mw, loss_network_db, drain_eff_pct
     - shown: loss_network_db 0.945-0.962 within the fourth revision's 1.0 dB (row load_loss);
       drain_eff_pct 49.9-60.9, loss_m2_mw 6.9-10.7, loss_m1x_mw 11.2-15.0
   * - R5 input overdrive
     - Matching 0 dBm onto the self-biased input swings IN by 1.1-2.8 V peak.
     - high
     - An AC-coupled ~200 ohm res_high_po at IN holds it near +-0.6 V.
     - pa bench s11_db; onoff predrv_v_pk (row predrv_stress)
     - met: s11_db -14.7 dB worst (ss_hot, the row's own VDDB); predrv_v_pk 1.942 V worst (ff_hot
       VDDB 1.92), thin devices within 1.95 V after CRT and CFF (doc/notes/predrv-rt-kick.md,
       doc/notes/predrv-fbd-kick.md)
   * - R6 enable kick through Cc
     - With DRV held low while off, G1 reaches ~2.0-2.2 V when the driver starts.
     - high
     - Off, the driving stage is tri-stated and DRV held mid-rail by a res_high_po divider.
     - onoff: m1_vgs_pk, m1_vgd_pk across both enable edges, both VDDB ends
     - met: m1_vgs_pk <= 1.522 V, m1_vgd_pk <= 1.725 V at every corner and VDDB end
   * - R7 start-up proof
     - The reference was enabled only during the ramp and judged against its own last value.
     - high
     - Ramp, disable 1 us, re-enable; judged against the intended state; BIAS_OK gates DRV_EN;
       a planted fault that stops the start-up.
     - startup at every corner and VDDB end, 20 mismatch samples at ss_cold and ff_hot;
       tests/faults/ref_startup_dead.patch in the faults check
     - met: settle_us 1.37-1.93 us with the pump (R26), 1.940 us worst of 80 mismatch samples;
       ref_startup_dead draws the start-up device too small in the schematic and the layout alike
       and is caught by ref_settle; the layout fault of pa_ref.toml is caught by LVS
   * - R8 opposite rails
     - Corners tied VDDB to VDDPA, so the worst gate stress and start-up were never run.
     - medium
     - Locked rows carry at = {vddb = [1.62, 1.92]}.
     - full run: every such row at five corners and both VDDB ends
     - met in structure: the decks take {vddb} apart from {vdd}
   * - R9 turn-off
     - With CLK stopped, EN low left the PA transmitting; the function row read only the
       on-window.
     - high
     - EN low or RST_N low clears both enables without a clock; onoff reads the function row as
       failing unless EN low gives >= 30 dB less output.
     - onoff off_isolation_db; tests/rtl/tb_pa_ctrl.sv (CLK stopped before EN falls)
     - met: off_isolation_db 113.6-116.8 dB; the Icarus bench passes its stopped-clock case, and
       so does the logic bench (Icarus and Verilator, tests/rtl/tb_pa_ctrl_rand.sv)
   * - R10 reference headroom and settling
     - A stacked cascoded beta multiplier needs 1.6-1.8 V at ss_cold and settles late.
     - high
     - Weak inversion with low-voltage cascodes; tau <= 100 ns on VG1 and VG2.
     - startup settle_us at ss_cold VDDB 1.62; psrr rejection_db
     - met: settle_us 1.92 at ss_cold VDDB 1.62; psrr (a stretch row) 33.2-34.3 dB against 40
   * - R11 CI time
     - onoff at ten corner points could take hours on an extracted core.
     - medium
     - Extracted M1 and M2 kept compact, no fault aimed at onoff, CI minutes printed.
     - .ci/run's minutes per part
     - open: met before the fourth revision (.ci/run 26 minutes and 133 core-minutes once the
       pre-driver's 90 unit instances became three, doc/notes/mismatch-mult.md); with pa_boost
       and the revision's benches .ci/run took 62 minutes and 297 core-minutes on b845a48, 83 and
       392 on 86fdbbd, and 54 minutes on 868de1e (pending ci-time, doc/notes/ci-time.md)
   * - R12 logic in the run
     - Decks tied EN to both enables, a sequence the product never has.
     - medium
     - pa_top exposes BIAS_EN, DRV_EN and BIAS_OK; onoff wraps it with pa_ctrl through d_cosim.
     - onoff with pa_ctrl at every corner
     - met: onoff runs pa_ctrl in Icarus through d_cosim at every corner and VDDB end

Second read of the first plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 24 7 22 17 18

   * - case
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - 1 MIMs at the drain over 5 V
     - A MIM from D to VSS sees D's whole swing, 4.3-6 V.
     - high
     - The 3f0 trap's capacitor is two MIMs in series with balancing res_high_po; onoff prints
       the peak across every MIM under the drain swing and Cc (project row mim_stress).
     - onoff mim_v_pk
     - met: mim_v_pk 4.33 V worst (ff_cold VDDB 1.92); C3 is two MIMs in series
       (doc/notes/load-cpt-mim-stress.md)
   * - 2 the 2f0 feed coil's f0 loss
     - A coil resonating Cd at 2f0 carries ~4 w0 Cd at f0 and takes a fifth to a third of the
       fundamental.
     - medium
     - The 2f0 open is LX in series to a node shorted at 2f0 (doc/notes/load-topology.md).
     - design/loadnet.py; loadz; pa bench loss_network_db
     - fixed in the topology; with the feed merged into the 2f0 trap (LF gone,
       doc/notes/load-merged-feed.md) loss_network_db is 0.945-0.962, within 1.0 dB
   * - 3 CLK stopped, EN low leaves the bias on
     - BIAS_EN fell only some cycles after EN, and those never come without a clock.
     - high
     - pa_ctrl clears BIAS_EN and DRV_EN asynchronously; the release is synchronous.
     - tests/rtl/tb_pa_ctrl.sv; ctrl_cosim off_clear_ns with CLK stopped; the logic bench
     - met: off_clear_ns 0.775 ns (ctrl_cosim tt); the Icarus bench passes its stopped-clock
       checks, and so does the logic bench in Icarus and Verilator (logic_bench 0, full run)
   * - 4 short off time leaves the reference stuck
     - A one-cycle BIAS_EN low could miss the start-up's re-arm.
     - high
     - BIAS_EN stays low for at least 32 cycles (1 us) before it rises again, after reset too.
     - tests/rtl/tb_pa_ctrl.sv; ctrl_cosim min_bias_off_us; the logic bench
     - met: min_bias_off_us 1.021 after a 4-cycle EN pulse (ctrl_cosim tt); the logic bench's
       off-time checks pass, and its planted off-by-one fault (ctrl_off_min_short) is caught

Second round, R13-R18
---------------------

.. list-table::
   :header-rows: 1
   :widths: 12 24 7 22 17 18

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - R13 gate swing over corners
     - A driver whose current comes from the PTAT reference swings a tuned G1 by 1.95x over
       corners, so M1's Vgd reaches 2.0-2.36 V at ff_hot.
     - high
     - No tuned gate: the switching chain stays, on a rail that follows VDDB's DC, not its tone.
     - pa bench: g1_f0_v and vdr_run_v at every corner and VDDB end; onoff m1_*_pk
     - met: g1_f0_v 0.70-0.89 V (1.27x over corners and VDDB), m1_vgd_pk <= 1.725 V
   * - R14 sideband arithmetic
     - Phase and amplitude terms each held 6 dB under the total add up to the total.
     - medium
     - One budget on the sum, p + k/8.69 <= 0.25 /V at tt and 0.4 /V at the worst corner.
     - pa bench: sideband_pm_dbc, sideband_am_dbc, out_sens_per_v
     - met: out_sens_per_v 0.074 /V at tt and 0.153 /V worst (ss_hot VDDB 1.62); sideband_pm_dbc
       -58.5 and sideband_am_dbc -68.9 dBc at worst
   * - R15 supply-side current source
     - A current source above an inverter saturates while the pull-up is off; its node sits at
       VDDB and the edges move >= 110 ps/V again.
     - high
     - No current source on the supply side of a timing path; the chain runs from a voltage
       rail with a large decap.
     - pa bench g1_dtau_ps_per_v (row predrv_dtau)
     - met: -5.0..+6.3 ps/V against +-20
   * - R16 amplitude at the slow corner
     - At ss_cold the stage turned 1 dB of G1 swing into ~4 dB of output: the sideband was at
       least 58% amplitude.
     - high
     - The sideband's parts printed; the stage sized so that the output moves <= 2 dB per dB of
       G1 swing at ss_cold; the rail rejects the tone by >= 26 dB.
     - pa bench at ss_cold VDDB 1.62; a recorded G1-swing sweep at ss_cold
     - met: 0.5-0.6 dB of output per dB of G1 swing at ss_cold (doc/notes/pout-vs-g1-swing.md,
       first pre-driver); out_amp_db_per_v 0.31 dB/V worst, vdr_reject_db >= 26.2
   * - R17 drain waveform
     - M1 conducted 58% of the period and D's fundamental sat 39-48 degrees off anti-phase with
       G1, giving 55% and 39% drain efficiency at tt and ss_hot.
     - high
     - Stage and load sized at the slow corners: conduction <= 50%, Z(f0) within 15 degrees of
       real with pa_pcell in place, the 3f0 trap held at the cap corners.
     - loadz z1_angle_deg (project row load_f0_angle); pa bench drain_eff_pct, d_g1_angle_deg
     - met: z1_angle_deg -13.0..+5.4; d_g1_angle_deg 133.2-157.6, drain_eff_pct 50.0 at ss_hot and
       55.7 at tt; Pout met at every corner point
   * - R18 mirror ratio
     - The first cut's starving sources copied a small diode 350 and 175 times; one ss_cold
       mismatch sample gave -21.3 dBm.
     - high
     - No mirror ratio above ~10 from a reference of the same unit; a unit's copies carry the kit's
       mismatch of their number (mult).
     - pout_mc and pae_mc (10 samples at ss_cold and ss_hot)
     - met: every sample switches, Pout 13.01-13.96 dBm and PAE 29.7-34.7% over the 20 samples
       (CI's run of 551725c)

Third round, R19-R23
--------------------

.. list-table::
   :header-rows: 1
   :widths: 12 24 7 22 17 18

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - R19 follower headroom
     - A native follower gives VDR 1.28 V at ss_cold with VDDB 1.62, too low for the chain.
     - high
     - A pfet-pass regulator at ~0.2 V dropout, VDR ~0.875 of VDDB's DC.
     - vdr_step vdr_idle_v and pa bench vdr_run_v at ss_cold VDDB 1.62; pa bench at ss_cold and
       ss_hot
     - met: VDR 1.421 V idle at ss_cold (vdr_step, signoff sim) and 1.418-1.425 V running at VDDB 1.62
   * - R20 follower rejection
     - The follower's gds leaves 17-22 dB of rejection at 20 MHz.
     - high
     - >= 2 nF of MOS decap on VDR in short fingers (pa_decap); the pass device's gds sets the
       rejection; project row vdr_reject >= 26 dB.
     - pa bench vdr_reject_db at every corner (row vdr_reject); sideband parts
     - met: 26.2 dB worst (ff_hot VDDB 1.62), 29.3 at tt
   * - R21 paths around the filter
     - Gate-drain overlap to VDDB and pfet wells on VDDB bring the tone back around the filter.
     - high
     - Every pfet well of the chain on VDR; the target filter ends in >= 30 pF; the pass
       device's gate follows VDDB above the loop's band.
     - pa bench g1_dtau_ps_per_v and g1_amp_db_per_v, the tone on VDDB only
     - met: -5.0..+6.3 ps/V and -0.30..+0.23 dB/V
   * - R22 regulator above its band
     - Above its band a pfet regulator in triode rejects only ~2 dB.
     - high
     - Pass device saturated at the dropout, its gate following VDDB above the band; stability
       by loop gain and a load step's ring-down.
     - pa bench vdr_reject_db; vdr_step vdr_ring_ratio; regloop pm_deg (project row reg_loop)
     - met: reg_loop 65.0-67.5 degrees; vdr_ring_ratio 0.041-0.046 at the five corners
       (vdr_step, signoff sim on b5c0e1e; no row, so not in the full run); the planted fault
       predrv_cbr_small takes reg_loop to 40.9-44.2 degrees (regloop on a patched copy, ten points)
   * - R23 enable from an idle rail
     - An idle rail floats to 1.86-1.92 V and overshoots the chain at enable.
     - high
     - A dummy load draws the chain's running current from BIAS_EN until DRV_EN.
     - onoff predrv_v_pk at ff_hot and tt, VDDB 1.92 (project row predrv_stress)
     - met: predrv_v_pk 1.942 V worst (ff_hot VDDB 1.92), 1.941 at tt VDDB 1.92; VDR comes up
       late at ss_cold (pending vdr-late-at-ss-cold)

Fourth round, R24-R28
---------------------

The fourth revision (a stiff pre-driver output stage, VG2 above VDDPA from the charge pump
pa_boost, the merged feed in pa_load, Ropt chosen again) was reviewed before it was built. The
figures below are from the full run (CI's) unless the run is named.

.. list-table::
   :header-rows: 1
   :widths: 12 24 7 22 17 18

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - R24 budget does not close
     - With G1 at 0.72 V and 1.0 dB of network loss, ss_hot gives ~12.8 dBm.
     - high
     - G1's floor 0.77 V at ss_hot; Ropt chosen from a sweep with the stiff drive and VG2 2.10 V
       before the cell is drawn again (doc/notes/load-merged-feed.md: 46-67 ohm, 53 ohm kept).
     - pa ss_hot vddb 1.62: g1_f0_v, pout_dbm; the Ropt sweep in the load's note
     - open for G1: 0.724 V at ss_hot (ten recorded runs in doc/notes/predrv-output-stage.md);
       met for the budget it served: Pout 13.06 dBm at ss_hot with 0.945 dB of loss
   * - R25 M1's Vgd with a stiff drive
     - At ff_hot, VDDB 1.92 and VG2 2.4 V, Vgd could reach 1.90-1.94 V in the on-window.
     - medium
     - The Vgd budget (1.80 V) covers the on-window; VG2 stands on 0.35 VDDPA and one thick
       replica Vgs, 2.25-2.31 V at ff.
     - onoff m1_vgd_pk and m1_vds_pk at ff_hot and ff_cold, both VDDB ends
     - met: m1_vgd_pk 1.725 V at ff_hot VDDB 1.92 (worst of the ten points, limit 1.95)
   * - R26 pump current and gating
     - 5 uA would take 2.7 us to lift VG2's ~27 pF; BIAS_OK did not see VG2, and a stopped clock
       would never show.
     - high
     - The pump sources 50 uA beside its own ~75 uA at ss_cold (VBST 2.79 V); BIAS_OK is pa_ref's
       REFOK and a VG2-good detector; READY takes BIAS_OK as it comes, so it falls with no clock.
     - startup settle_us with the pump at 32 MHz; onoff_stop ready_drop_us (clock stopped with
       EN high)
     - met: settle_us 1.93 us worst (ss_cold VDDB 1.92), 1.940 us in 80 mismatch samples; READY falls
       0.46 us after the clock stops (ff_hot)
   * - R27 disable with VBST charged
     - After a burst, EN low left VBST charged and the VG2 leg floating up to 3.8 V, X to 3.2 V.
     - high
     - On BIAS_EN low a thick pfet driven by a level shifter on VBST ties VBST to VDDPA, and the
       divider's foot (thick) opens ~40 ns later; every device of pa_boost is thick-oxide.
     - onoff_stop at ff_hot (EN low 2 us): m1_v_pk, vg2_rise_mv, boost_v_pk; boost bench
       boost_v_pk at the five corners
     - met: m1_v_pk 1.72 V, VG2 0.015 mV under its on-window peak, boost_v_pk 3.59 V; VG2 and VBST
       at VDDPA at the end
   * - R28 spur window and CI time
     - A pump has no operating point; a 100 ns window cannot read a 32 MHz spur; CI time.
     - medium
     - The pa bench starts VBST and VG2 from .ic near their level and reads a 250 ns window
       (whole periods of 2.4 GHz, 20 MHz and 32 MHz); spur row <= -60 dBc; the measure's test
       (-60 dBc at 32 MHz beside -48 dBc at 20 MHz, in both orders).
     - pa spur_dbc (row spur); tests/test_pameas.py; doc/notes/ci-time.md
     - met for the spur: -71.3 dBc worst (ff_cold VDDB 1.92, CI's run of 551725c); open for CI
       time: 55 minutes and 264 core-minutes on 1757e88, 93 and not finished on 551725c
       (doc/notes/ci-time.md)

Found in a run of the drawn core
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 24 7 22 17 18

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - F1 reference at the enable edges
     - pa_ref's thin devices reached 2.20 V through drawn couplings at BIAS_EN's edges.
     - high
     - VSS shields, RC enable, cascode-source switches, fixed pull-up
       (doc/notes/pa_ref-enable-stress.md).
     - onoff ref_v_pk (row ref_stress)
     - met: 1.942 V worst
   * - F2 short enable
     - BIAS_EN falling 100 ns after rising left the pair's sources floating under VSS, at 2.21 V
       across MN1.
     - high
     - Source switches and 4 pF, slower DBIAS, RC before BENB
       (doc/notes/predrv-short-enable.md).
     - bias_pulse (row predrv_pulse_stress)
     - met: 1.946 V worst
   * - F3 reference after a short enable
     - A disable in mid-kick left pa_ref latched on with BIAS_EN low, at 0.57-1.15 mA.
     - high
     - NB2 keeper, slower VCN, mirror-drain switches (doc/notes/pa_ref-latch-after-disable.md).
     - bias_pulse (rows ref_pulse_stress, idle_vddb_*)
     - met: 1.9465 V, 3.6 uA worst
   * - F4 enable edge on VDDB's crest
     - Edges on VDDB's crest: DRV_EN kicked ENB over VDDB, BIAS_EN undershot VSS. MNDUM 1.957 V,
       MPOFF 1.951 V.
     - medium
     - 0.8 pF on ENB; MPOFF, MPOFM behind BJ (doc/notes/predrv-enable-crest.md).
     - edge_crest (row predrv_crest_stress)
     - met: 1.9482 V
   * - F5 npc at M1's gate bar
     - npc 0.09 um past the poly contacts at both ends of M1's gate bar, against 0.1 um
       (licon.15); Magic's DRC passed.
     - low
     - npc 0.1 um past the end contacts (doc/notes/pa_pcell-layout-npc.md).
     - the kit's KLayout deck; tests/test_layout_npc.py
     - met: 0.1 um, none short
