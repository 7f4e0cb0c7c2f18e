* ctrl_cosim: pa_ctrl through d_cosim (pa_ctrl_io) - power-up wait, settling wait, BIAS_OK loss and the new wait after it, turn-off with CLK stopped, short off pulse, reset
*
* Needs build/rtl/pa_ctrl.vvp (`make rtl`). CLK 32 MHz (31.25 ns), 200 ps edges, 50 ohm; EN,
* RST_N and BIAS_OK are 0 / VDDB steps of 200 ps through 100 ohm. Each output carries 50 fF
* (a MIM cap of 5 x 5 um, ~2 fF/um2), the order of an enable wire and its gates.
* Sequence (us): RST_N released 0.207; BIAS_OK 1.8-2.8, 3.01-4.7625, 7.3225-8.3625, 10.6625-;
* CLK stopped 4.6125-4.9275 with EN falling at 4.7125; EN back 6.3225; EN low 8.3225-8.4475
* (4 cycles, 2 more than the synchroniser); RST_N low at 10.9125. No input edge falls on a
* clock edge (k x 31.25 ns), so each wait is read once, without a race between two bridges.
* Everything after BIAS_OK's return at 3.01 lies 42 periods (1.3125 us) after where it stood
* when DRV_EN came back within 3 periods, so each edge keeps its phase against CLK.
* Times are taken where a pin crosses VDDB/2.
* tran step 20 ps: with 50 ps this deck stopped on "timestep too small" at a clock edge
* (0.96875 us); 20 and 100 ps ran the whole deck, 25 and 40 ps ran past that point.

.csparam vth = {vddb/2}

* ---- pa_ctrl's Icarus image, for pa_ctrl_io (signoff links $ROOT/... into the run folder)
.model pa_ctrl_vvp d_cosim simulation="ivlng" delay=500p sim_args=["$ROOT/build/rtl/pa_ctrl.vvp"]

* ---- supply: VDDB through 1 ohm
Vddb vddb_s 0 {vddb}
Rddb vddb_s vddb 1

* ---- clock: 32 MHz, 200 ps edges, gated off in a low phase from 4.6125 to 4.9275 us
Vclkp clk_p 0 pulse(0 {vddb} 0 200p 200p 15.425n 31.25n)
Vclkg clk_g 0 pwl(0 1 4.6125u 1 4.6126u 0 4.9275u 0 4.9276u 1)
Bclk clk_s 0 V = v(clk_p) * v(clk_g)
Rclk clk_s clk 50

* ---- EN, RST_N, BIAS_OK (BIAS_OK stands in for pa_ref: it falls after the bias is off and
* ---- rises about 1 us after BIAS_EN; the last rise comes after the settling wait)
Ven en_s 0 pwl(0 0 100n 0 100.2n {vddb} 4.7125u {vddb} 4.7127u 0 6.3225u 0 6.3227u {vddb}
+ 8.3225u {vddb} 8.3227u 0 8.4475u 0 8.4477u {vddb})
Ren en_s en 100
Vrst rst_s 0 pwl(0 0 207n 0 207.2n {vddb} 10.9125u {vddb} 10.9127u 0)
Rrst rst_s rst_n 100
Vbok bok_s 0 pwl(0 0 1.8u 0 1.8002u {vddb} 2.8u {vddb} 2.8002u 0 3.01u 0 3.0102u {vddb}
+ 4.7625u {vddb} 4.7627u 0 7.3225u 0 7.3227u {vddb} 8.3625u {vddb} 8.3627u 0 10.6625u 0 10.6627u {vddb})
Rbok bok_s bias_ok 100

* ---- the logic and its loads
Xctrl en clk rst_n bias_ok bias_en drv_en ready vddb 0 pa_ctrl_io
XCbias bias_en 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdrv drv_en 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCrdy ready 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
set num_threads=1
save v(clk) v(en) v(rst_n) v(bias_ok) v(bias_en) v(drv_en) v(ready)
tran 20p 11.0125u

let nbad = 0
* every time starts at -1, so that a measure that fails (and keeps its old value) is seen
let t_rst_r = -1
let t_bias_r1 = -1
let t_drv_r1 = -1
let t_rdy_r1 = -1
let t_bok_f1 = -1
let t_drv_f1 = -1
let t_bok_r1 = -1
let t_drv_r2 = -1
let t_drv_r3 = -1
let t_en_f1 = -1
let t_bias_f1 = -1
let t_drv_f2 = -1
let clk_stop_vmax = -1
let t_en_r2 = -1
let t_bias_r2 = -1
let t_en_f2 = -1
let t_bias_f2 = -1
let t_bias_r3 = -1
let t_bok_r4 = -1
let t_drv_r4 = -1
let t_rst_f = -1
let t_bias_f3 = -1
let t_drv_f3 = -1
let rst_bias_vmax = -1
let rst_drv_vmax = -1
let rst_rdy_vmax = -1

* power-up: outputs held low by reset (from the first clock edge), BIAS_EN after OFF_MIN
meas tran rst_bias_vmax max v(bias_en) from=5n to=200n
meas tran rst_drv_vmax max v(drv_en) from=5n to=200n
meas tran rst_rdy_vmax max v(ready) from=5n to=200n
meas tran t_rst_r when v(rst_n)=$&vth rise=1
meas tran t_bias_r1 when v(bias_en)=$&vth rise=1
* settling wait, READY
meas tran t_drv_r1 when v(drv_en)=$&vth rise=1
meas tran t_rdy_r1 when v(ready)=$&vth rise=1
* BIAS_OK lost while on
meas tran t_bok_f1 when v(bias_ok)=$&vth fall=1 td=2.7u
meas tran t_drv_f1 when v(drv_en)=$&vth fall=1 td=2.7u
* BIAS_OK back: DRV_EN waits N_ON again
meas tran t_bok_r1 when v(bias_ok)=$&vth rise=1 td=2.9u
meas tran t_drv_r2 when v(drv_en)=$&vth rise=1 td=2.9u
* turn-off with CLK stopped
meas tran t_en_f1 when v(en)=$&vth fall=1 td=4.6625u
meas tran t_bias_f1 when v(bias_en)=$&vth fall=1 td=4.6625u
meas tran t_drv_f2 when v(drv_en)=$&vth fall=1 td=4.6625u
meas tran clk_stop_vmax max v(clk) from=4.6225u to=4.9125u
* enable after a long off time: the synchroniser alone; BIAS_OK ~0.9 us after BIAS_EN, as
* from the reference, leaves the settling wait as it is
meas tran t_en_r2 when v(en)=$&vth rise=1 td=6.2125u
meas tran t_bias_r2 when v(bias_en)=$&vth rise=1 td=6.2125u
meas tran t_drv_r3 when v(drv_en)=$&vth rise=1 td=6.2125u
* short off pulse
meas tran t_en_f2 when v(en)=$&vth fall=1 td=8.2125u
meas tran t_bias_f2 when v(bias_en)=$&vth fall=1 td=8.2125u
meas tran t_bias_r3 when v(bias_en)=$&vth rise=1 td=8.2125u
* BIAS_OK after the settling wait: DRV_EN follows it
meas tran t_bok_r4 when v(bias_ok)=$&vth rise=1 td=10.6125u
meas tran t_drv_r4 when v(drv_en)=$&vth rise=1 td=10.6125u
* reset while on
meas tran t_rst_f when v(rst_n)=$&vth fall=1 td=10.8125u
meas tran t_bias_f3 when v(bias_en)=$&vth fall=1 td=10.8125u
meas tran t_drv_f3 when v(drv_en)=$&vth fall=1 td=10.8125u

foreach v t_rst_r t_bias_r1 t_drv_r1 t_rdy_r1 t_bok_f1 t_drv_f1 t_bok_r1 t_drv_r2 t_drv_r3 t_en_f1 t_bias_f1 t_drv_f2 clk_stop_vmax t_en_r2 t_bias_r2 t_en_f2 t_bias_f2 t_bias_r3 t_bok_r4 t_drv_r4 t_rst_f t_bias_f3 t_drv_f3 rst_bias_vmax rst_drv_vmax rst_rdy_vmax
  if $v < 0
    echo "measure $v failed"
    let nbad = nbad + 1
  end
end

let reset_out_max_v = max(max(rst_bias_vmax, rst_drv_vmax), rst_rdy_vmax)
let bias_en_por_ns = (t_bias_r1 - t_rst_r) * 1e9
let drv_en_delay_ns = (t_drv_r1 - t_bias_r1) * 1e9
let ready_lag_ns = (t_rdy_r1 - t_drv_r1) * 1e9
let bok_clear_ns = (t_drv_f1 - t_bok_f1) * 1e9
let drv_rewait_ns = (t_drv_r2 - t_bok_r1) * 1e9
let drv_en_delay2_ns = (t_drv_r3 - t_bias_r2) * 1e9
let off_clear_ns = (max(t_bias_f1, t_drv_f2) - t_en_f1) * 1e9
let clk_stopped_max_v = clk_stop_vmax
let bias_en_delay_ns = (t_bias_r2 - t_en_r2) * 1e9
let min_bias_off_us = (t_bias_r3 - t_bias_f2) * 1e6
let drv_bok_wait_ns = (t_drv_r4 - t_bok_r4) * 1e9
let rst_clear_ns = (max(t_bias_f3, t_drv_f3) - t_rst_f) * 1e9

* Bounds, with T = 31.25 ns and ~1 ns for the bridges, the logic's 0.5 ns and the buffers:
* power-up: the first edge after RST_N rises, one more to leave the reset synchroniser,
*   OFF_MIN (32) counting edges, and the edge that raises BIAS_EN: 34 to 35 periods
*   (1062.5-1093.75 ns);
* settling wait N_ON = 40 periods (1250 ns) between two edges of the same logic;
* BIAS_OK and EN through 2-flop synchronisers: 2 to 3 periods (62.5-93.75 ns);
* BIAS_OK loss: 2-flop synchroniser then the DRV_EN flop, 2 to 3 periods;
* BIAS_OK back after a loss: the synchroniser, then N_ON periods from the edge where the
*   synchronised BIAS_OK rises: 41 to 42 periods (1281.25-1312.5 ns);
* turn-off and reset: no clock edge, a few ns;
* short off pulse: OFF_MIN to OFF_MIN + 1 periods of BIAS_EN low, one more if the first edge
*   after the fall comes too close to it (1.0-1.0625 us).
if reset_out_max_v > 0.1
  echo "check failed: an output above 0.1 V during reset"
  let nbad = nbad + 1
end
if bias_en_por_ns < 1062 or bias_en_por_ns > 1096
  echo "check failed: bias_en_por_ns outside 1062-1096"
  let nbad = nbad + 1
end
if drv_en_delay_ns < 1249 or drv_en_delay_ns > 1251
  echo "check failed: drv_en_delay_ns outside 1249-1251"
  let nbad = nbad + 1
end
if abs(ready_lag_ns) > 1
  echo "check failed: READY more than 1 ns from DRV_EN"
  let nbad = nbad + 1
end
if bok_clear_ns < 62 or bok_clear_ns > 96
  echo "check failed: bok_clear_ns outside 62-96"
  let nbad = nbad + 1
end
if drv_rewait_ns < 1281 or drv_rewait_ns > 1315
  echo "check failed: drv_rewait_ns outside 1281-1315"
  let nbad = nbad + 1
end
if drv_en_delay2_ns < 1249 or drv_en_delay2_ns > 1251
  echo "check failed: drv_en_delay2_ns outside 1249-1251"
  let nbad = nbad + 1
end
if off_clear_ns < 0 or off_clear_ns > 5
  echo "check failed: off_clear_ns outside 0-5"
  let nbad = nbad + 1
end
if clk_stopped_max_v > 0.1
  echo "check failed: CLK not stopped around the EN fall"
  let nbad = nbad + 1
end
if bias_en_delay_ns < 62 or bias_en_delay_ns > 96
  echo "check failed: bias_en_delay_ns outside 62-96"
  let nbad = nbad + 1
end
if min_bias_off_us < 1.0 or min_bias_off_us > 1.0625
  echo "check failed: min_bias_off_us outside 1.0-1.0625"
  let nbad = nbad + 1
end
if drv_bok_wait_ns < 62 or drv_bok_wait_ns > 96
  echo "check failed: drv_bok_wait_ns outside 62-96"
  let nbad = nbad + 1
end
if rst_clear_ns < 0 or rst_clear_ns > 5
  echo "check failed: rst_clear_ns outside 0-5"
  let nbad = nbad + 1
end

echo "bias_en_por_ns = $&bias_en_por_ns"
echo "bias_en_delay_ns = $&bias_en_delay_ns"
echo "drv_en_delay_ns = $&drv_en_delay_ns"
echo "ready_lag_ns = $&ready_lag_ns"
echo "bok_clear_ns = $&bok_clear_ns"
echo "drv_rewait_ns = $&drv_rewait_ns"
echo "drv_en_delay2_ns = $&drv_en_delay2_ns"
echo "drv_bok_wait_ns = $&drv_bok_wait_ns"
echo "off_clear_ns = $&off_clear_ns"
echo "clk_stopped_max_v = $&clk_stopped_max_v"
echo "rst_clear_ns = $&rst_clear_ns"
echo "reset_out_max_v = $&reset_out_max_v"
echo "min_bias_off_us = $&min_bias_off_us"
echo "ctrl_checks_failed = $&nbad"
.endc
.end
