# Review table

The design review of the plan found R1-R12; a second review of the plan found cases 1-4. Each
has the run that shows it and its status: **met** (the run shows it), **open** (run, not met
yet, with the figure; on signoff/pending), or **not yet run** (the part is not built). Figures
are from the schematic (transistor level) unless said otherwise, and each names its run:
`signoff sim signoff/pa.toml BENCH --corner C [--at vddb=V] [--samples 0]` (written
"BENCH C vddb V" below) or `signoff run signoff/pa.toml` (CI).

## Design review R1-R12

| id | shown by | status |
|---|---|---|
| R1 load line and feed | pa bench: pout_dbm, pdc_mw; load_dc_drop_v (DC drop from VDDPA's pin to D) | met at tt: pout_dbm 14.08, pdc_mw 68.7 (pa tt), load_dc_drop_v 0.107 V from VDDPA's pin to D; open at the slow corners: pout_dbm 11.09 and pdc_mw 43.9 at ss_cold VDDB 1.62 (full run), on signoff/pending |
| R2 ripple sidebands | pa bench sideband_dbc at every corner and both VDDB ends; benches/predrv_delay.sp (delay against VDDB, a block figure) | open: sideband_dbc -36.1 at tt VDDB 1.8, -27.1 at ss_cold VDDB 1.62; predrv_delay dtau_dv -49 to -124 ps/V against 20 (full run); 12 recorded remedies (doc/notes/predrv-vddb-delay.md, predrv-r2-attempts.md); on signoff/pending |
| R3 drain capacitance and the 2f0 open | loadz bench (pa_load with pa_pcell's drain capacitance): z2_over_ropt >= 3, z3_over_ropt <= 0.1 (project rows load_2f0_open, load_3f0_short); pa bench PAE at ss_cold | open: loadz z2_over_ropt 2.91, z3_over_ropt 0.142 at tt (1.66 and 0.50 at the worst corners, full run); pa bench PAE at ss_cold 27.1% (VDDB 1.62); the topology that keeps the f0 loss down is in doc/notes/load-topology.md |
| R4 cascode node charge | pa bench: the loss split (drain, M2, X) at ss_cold | not yet run: the loss split is not printed by any bench yet (pending key `loss-split`) |
| R5 input overdrive | pa bench s11_db; pre-driver peak stresses (benches/predrv_delay.sp prints predrv_vgs_pk, predrv_vds_pk) | met at tt for S11: s11_db -17.2 (pa tt), worst -16.5 (full run); the pre-driver's peaks: predrv_delay prints 1.63-1.94 V at tt, ss_cold and ff_hot (first-cut runs of the pre-driver with pa_pcell), onoff's predrv_v_pk reads 2.0 V at VDDB 1.92 (DRV's overshoot), over 1.95 V: open, pending key predrv-stress |
| R6 enable kick through Cc | onoff: m1_vgs_pk, m1_vgd_pk across the enable edges, both VDDB ends | met: onoff m1_vgs_pk <= 1.47 V and m1_vgd_pk <= 1.63 V over every corner and both VDDB ends, enable and disable edges included (full run) |
| R7 start-up proof | startup bench at every corner, both VDDB ends, 20 mismatch samples at ss_cold and ff_hot; the planted fault tests/faults/ref_startup_dead.patch must fail ref_settle | met: settle_us 1.09-1.21 us at every corner and both VDDB ends, 1.20 us worst over 80 mismatch samples at ss_cold and ff_hot; the planted fault (start-up kick gated by the wrong net) reads 5 us at every corner and is caught by ref_settle (full run, faults check) |
| R8 opposite rails | every locked row with at = {vddb = [1.62, 1.92]} runs at 5 corners x 2 VDDB in `signoff run` | met in structure: the rows carry the VDDB ends and the decks take {vddb} apart from {vdd}; the figures are in the rows above |
| R9 turn-off | onoff: pout_dbm reads -99 (failing) unless EN low gives >= 30 dB less output before and after (off_isolation_db); tests/rtl/tb_pa_ctrl.sv: CLK stopped before EN falls | met: off_isolation_db 92-98 dB before and after (full run, onoff); pa_ctrl clears DRV_EN and BIAS_EN without a clock (tb_pa_ctrl: CLK stopped before EN falls; ctrl_cosim off_clear_ns 0.775) |
| R10 reference headroom and settling | startup settle_us at ss_cold with VDDB 1.62; psrr rejection_db | met: settle_us 1.195 at ss_cold VDDB 1.62; psrr rejection_db 47.0-49.3 over every corner and VDDB end (full run); tau of VG1 41-71 ns and VG2 73-89 ns (cells/pa_decap.spice) |
| R11 CI time | .ci/run prints the minutes of each part and of each configuration; the bench table below | shown: .ci/run took 27 minutes on a clean clone with 8 cores (signoff run 26 of them); onoff is the long bench (11-14 minutes a run, 10 runs); no fault aims at onoff; M1 and M2 are compact devices (m= copies) |
| R12 logic in the run | onoff with pa_ctrl (rtl/pa_ctrl.sv in Icarus through d_cosim, cells/pa_ctrl_io.spice) at every corner | met: onoff runs pa_ctrl (Icarus through d_cosim) with transistor output buffers at every corner and both VDDB ends; DRV_EN rises 2.44 us into the run, READY with it (full run) |

## Second review of the plan, cases 1-4

Cases found by reading the plan and the specification; each held for the plan as written (kept here, in the project's one review table, with the runs that show them).

| case | what held | fix | shown by | status |
|---|---|---|---|---|
| 1 MIMs at the drain over 5 V | a MIM from D to VSS sees D's whole swing (about 4.3-6 V), and no bench read it | the 3f0 trap's C3 is two MIMs in series with res_high_po balancing resistors; onoff prints mim_v_pk, the peak across every MIM under the drain swing and Cc, held to 5.0 V by the project's row mim_stress | onoff mim_v_pk | met: mim_v_pk 3.83 V at tt, 4.32 V worst (ff_cold, VDDB 1.92), under 5.0 V (full run) |
| 2 the 2f0 feed coil's f0 loss | a coil resonating Cd at 2f0 carries ~4 w0 Cd at f0 and, with Q 15, takes a fifth to a third of the fundamental | the 2f0 open is LX in series to a node shorted at 2f0 (doc/notes/load-topology.md); the feed coil's f0 loss is in the width rule of M2 (pa_pcell's comments) | design/loadnet.py (model: 77% network efficiency at f0); loadz; pa bench pout_dbm, pae_pct | fixed in the topology (the model's network efficiency rose from 60-74% to 77% at f0); 77% is still 1.1 dB of network loss against the 1 dB budget, and the 2f0 and 3f0 figures are open under R3 |
| 3 CLK stopped, EN low leaves the bias on | BIAS_EN fell only M cycles after EN, and those cycles never come with CLK stopped | pa_ctrl clears BIAS_EN and DRV_EN asynchronously on EN low or RST_N low; the release is synchronous | tests/rtl/tb_pa_ctrl.sv (CLK stopped before EN falls: both low); benches/ctrl_cosim.sp (off_clear_ns with CLK stopped) | met: off_clear_ns = 0.775 ns at tt with CLK stopped; the Icarus bench passes its stopped-clock checks |
| 4 short off time leaves the reference stuck | a one-cycle BIAS_EN low could miss the start-up's re-arm | pa_ctrl holds BIAS_EN low for at least OFF_MIN = 32 cycles (1 us, the off time that startup tests) before raising it again, also after reset | tests/rtl/tb_pa_ctrl.sv (short EN pulses at 8 clock phases); benches/ctrl_cosim.sp min_bias_off_us | met: min_bias_off_us = 1.021 after a 4-cycle EN low pulse (ctrl_cosim tt) |

## Benches and CI minutes

| bench | deck | what runs | figures | minutes a run (.ci/run on a clean clone, 8 cores; 27 minutes in all) |
|---|---|---|---|---|
| pa | benches/pa.sp, post meas/pameas.py pa | whole PA from its operating point, enables held on, carrier and rail tone, 400 ns settle, 100 ns window | pout_dbm, pae_pct, pdc_mw, sideband_dbc, s11_db, load_dc_drop_v | 1.4-1.9 (35 runs) |
| onoff | benches/onoff.sp, post pameas onoff | pa_top with pa_ctrl (d_cosim) on EN, CLK, RST_N; 3.25 us at 5 ps steps | m1_*_pk, m2_vdg_pk, mim_v_pk, predrv_v_pk, pout_dbm (failing unless off isolation >= 30 dB) | 11.1-13.6 (10 runs) |
| startup | benches/startup.sp, post pameas settle | pa_ref with pa_decap and its loads: ramp, disable 1 us, enable, 10 us | settle_us | < 0.1 (90 runs) |
| psrr | benches/psrr.sp | .ac from VDDB to VG1 and VG2 | rejection_db | < 0.2 |
| refloop | benches/refloop.sp, post pameas loop | .ac loop gain of the beta multiplier, broken at MP1's gate | margin_db | < 0.2 |
| drvloop | benches/drvloop.sp, post pameas loop | .ac loop gain of the self-biased stage by two injections in RFC's body | pm_deg | < 0.2 |
| loadz | benches/loadz.sp | .ac impedance at D with pa_pcell in place | z2_over_ropt, z3_over_ropt | < 0.2 |
| predrv_delay | benches/predrv_delay.sp | the input chain at VDDB -+ 50 mV | dtau_dv_ps_per_v, g1_pp_v, peaks | 1.9-2.2 |
| ctrl_cosim | benches/ctrl_cosim.sp | pa_ctrl_io alone, tt | ctrl_checks_failed and its timings | 0.9 |
| model, logic, flow | - | not built yet | - | - |
