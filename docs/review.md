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
| R1 load line and feed | pa bench: pout_dbm, pdc_mw; load_dc_drop_v (DC drop from VDDPA's pin to D) | R1_STATUS |
| R2 ripple sidebands | pa bench sideband_dbc at every corner and both VDDB ends; benches/predrv_delay.sp (delay against VDDB, a block figure) | R2_STATUS |
| R3 drain capacitance and the 2f0 open | loadz bench (pa_load with pa_pcell's drain capacitance): z2_over_ropt >= 3, z3_over_ropt <= 0.1 (project rows load_2f0_open, load_3f0_short); pa bench PAE at ss_cold | R3_STATUS |
| R4 cascode node charge | pa bench: the loss split (drain, M2, X) at ss_cold | not yet run: the loss split is not printed by any bench yet (pending key `loss-split`) |
| R5 input overdrive | pa bench s11_db; pre-driver peak stresses (benches/predrv_delay.sp prints predrv_vgs_pk, predrv_vds_pk) | R5_STATUS |
| R6 enable kick through Cc | onoff: m1_vgs_pk, m1_vgd_pk across the enable edges, both VDDB ends | R6_STATUS |
| R7 start-up proof | startup bench at every corner, both VDDB ends, 20 mismatch samples at ss_cold and ff_hot; the planted fault tests/faults/ref_startup_dead.patch must fail ref_settle | R7_STATUS |
| R8 opposite rails | every locked row with at = {vddb = [1.62, 1.92]} runs at 5 corners x 2 VDDB in `signoff run` | met in structure: the rows carry the VDDB ends and the decks take {vddb} apart from {vdd}; the figures are in the rows above |
| R9 turn-off | onoff: pout_dbm reads -99 (failing) unless EN low gives >= 30 dB less output before and after (off_isolation_db); tests/rtl/tb_pa_ctrl.sv: CLK stopped before EN falls | R9_STATUS |
| R10 reference headroom and settling | startup settle_us at ss_cold with VDDB 1.62; psrr rejection_db | R10_STATUS |
| R11 CI time | .ci/run prints the minutes of each part and of each configuration; the bench table below | R11_STATUS |
| R12 logic in the run | onoff with pa_ctrl (rtl/pa_ctrl.sv in Icarus through d_cosim, cells/pa_ctrl_io.spice) at every corner | R12_STATUS |

## Second review of the plan, cases 1-4

Cases found by reading the plan and the specification; each held for the plan as written.

| case | what held | fix | shown by | status |
|---|---|---|---|---|
| 1 MIMs at the drain over 5 V | a MIM from D to VSS sees D's whole swing (about 4.3-6 V), and no bench read it | the 3f0 trap's C3 is two MIMs in series with res_high_po balancing resistors; onoff prints mim_v_pk, the peak across every MIM under the drain swing and Cc, held to 5.0 V by the project's row mim_stress | onoff mim_v_pk | C1_STATUS |
| 2 the 2f0 feed coil's f0 loss | a coil resonating Cd at 2f0 carries ~4 w0 Cd at f0 and, with Q 15, takes a fifth to a third of the fundamental | the 2f0 open is LX in series to a node shorted at 2f0 (docs/notes/load-topology.md); the feed coil's f0 loss is in the width rule of M2 (pa_pcell's comments) | design/loadnet.py (model: 77% network efficiency at f0); loadz; pa bench pout_dbm, pae_pct | C2_STATUS |
| 3 CLK stopped, EN low leaves the bias on | BIAS_EN fell only M cycles after EN, and those cycles never come with CLK stopped | pa_ctrl clears BIAS_EN and DRV_EN asynchronously on EN low or RST_N low; the release is synchronous | tests/rtl/tb_pa_ctrl.sv (CLK stopped before EN falls: both low); benches/ctrl_cosim.sp (off_clear_ns with CLK stopped) | met: off_clear_ns = 0.775 ns at tt with CLK stopped; the Icarus bench passes its stopped-clock checks |
| 4 short off time leaves the reference stuck | a one-cycle BIAS_EN low could miss the start-up's re-arm | pa_ctrl holds BIAS_EN low for at least OFF_MIN = 32 cycles (1 us, the off time that startup tests) before raising it again, also after reset | tests/rtl/tb_pa_ctrl.sv (short EN pulses at 8 clock phases); benches/ctrl_cosim.sp min_bias_off_us | met: min_bias_off_us = 1.021 after a 4-cycle EN low pulse (ctrl_cosim tt) |

## Benches and CI minutes

BENCH_TABLE
