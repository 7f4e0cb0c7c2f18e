`timescale 1ns/1ps
// Self-checking bench of pa_ctrl (Icarus): reset with no unknown outputs, power-up and
// re-enable waits, the settling wait before DRV_EN, BIAS_OK loss and the new wait after it,
// turn-off with CLK stopped,
// and short off pulses at several phases against CLK. Prints "N passed, N failed" and ends
// with $fatal when anything failed.
module tb_pa_ctrl;
  localparam int OFF_MIN = 32;
  localparam int N_ON = 40;
  localparam real TCLK = 31.25;  // 32 MHz

  // RST_N, EN and BIAS_OK start unknown, as at power-up, and RST_N falls before any edge.
  logic CLK = 1'b0;
  logic RST_N, EN, BIAS_OK;
  logic clk_run = 1'b1;
  wire BIAS_EN, DRV_EN, READY;

  pa_ctrl #(.OFF_MIN(OFF_MIN), .N_ON(N_ON)) dut (
      .CLK(CLK), .RST_N(RST_N), .EN(EN), .BIAS_OK(BIAS_OK),
      .BIAS_EN(BIAS_EN), .DRV_EN(DRV_EN), .READY(READY));

  always #(TCLK / 2) if (clk_run) CLK = ~CLK;

  int passed = 0, failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s (BIAS_EN=%b DRV_EN=%b READY=%b)", $time, what, BIAS_EN,
               DRV_EN, READY);
    end
  endtask

  // Edge times of the enables and a count of clock edges, for the waits.
  realtime t_bias_rise = 0, t_bias_fall = 0, t_drv_rise = 0;
  realtime min_bias_low = 1e9;
  int bias_rises = 0;
  always @(posedge BIAS_EN) begin
    t_bias_rise = $realtime;
    bias_rises++;
    if (bias_rises > 1 && t_bias_rise - t_bias_fall < min_bias_low)
      min_bias_low = t_bias_rise - t_bias_fall;
  end
  always @(negedge BIAS_EN) t_bias_fall = $realtime;

  task automatic cycles(input int n);
    repeat (n) @(posedge CLK);
  endtask

  // Icarus 13 returns 1 from $isunknown of a concatenation of known bits, so the
  // reduction XOR (x when any bit is x or z) stands in.
  function automatic bit known();
    return (^{BIAS_EN, DRV_EN, READY}) !== 1'bx;
  endfunction

  realtime t0;
  int k;

  initial begin
    // ---- Reset: outputs known and low while RST_N is low, clock running or not.
    $timeformat(-9, 3, " ns", 0);
    #0.5 RST_N = 1'b0;
    EN = 1'b0;
    BIAS_OK = 1'b0;
    #0.5;
    check(known() && !BIAS_EN && !DRV_EN && !READY, "reset: outputs low and known before a clock edge");
    EN = 1'b1;
    BIAS_OK = 1'b1;
    cycles(5);
    check(known() && !BIAS_EN && !DRV_EN && !READY, "reset: outputs low and known with EN high in reset");

    // ---- Power-up: BIAS_EN waits 2 edges of reset release plus OFF_MIN cycles.
    #3 RST_N = 1'b1;
    t0 = $realtime;
    wait (BIAS_EN === 1'b1);
    check($realtime - t0 >= OFF_MIN * TCLK, "power-up: BIAS_EN waited OFF_MIN cycles after reset");
    check($realtime - t0 <= (OFF_MIN + 4) * TCLK, "power-up: BIAS_EN rose within OFF_MIN + 4 cycles");
    check(!DRV_EN && !READY, "power-up: DRV_EN low when BIAS_EN rises");

    // ---- Settling wait: DRV_EN exactly N_ON periods after BIAS_EN, with BIAS_OK high.
    wait (DRV_EN === 1'b1);
    t_drv_rise = $realtime;
    check(t_drv_rise - t_bias_rise > (N_ON - 0.5) * TCLK && t_drv_rise - t_bias_rise < (N_ON + 0.5) * TCLK,
          $sformatf("on: DRV_EN %0.2f cycles after BIAS_EN, expected %0d", (t_drv_rise - t_bias_rise) / TCLK, N_ON));
    #1 check(READY === 1'b1, "on: READY with DRV_EN and BIAS_OK");

    // ---- BIAS_OK lost: DRV_EN and READY fall within 3 edges, BIAS_EN stays. On its return
    // DRV_EN waits N_ON periods from the edge where the synchronised BIAS_OK rises, which is
    // N_ON + 1 to N_ON + 2 periods after BIAS_OK itself.
    @(negedge CLK) BIAS_OK = 1'b0;
    cycles(3);
    #1 check(!DRV_EN && !READY && BIAS_EN, "BIAS_OK low: DRV_EN and READY cleared, BIAS_EN kept");
    BIAS_OK = 1'b1;
    t0 = $realtime;
    cycles(4);
    #1 check(!DRV_EN && !READY, "BIAS_OK back: DRV_EN still low after 4 cycles");
    wait (DRV_EN === 1'b1);
    check($realtime - t0 > (N_ON + 1) * TCLK && $realtime - t0 <= (N_ON + 2) * TCLK,
          $sformatf("BIAS_OK back: DRV_EN %0.2f cycles after BIAS_OK, expected %0d to %0d",
                    ($realtime - t0) / TCLK, N_ON + 1, N_ON + 2));
    #1 check(READY === 1'b1 && BIAS_EN === 1'b1, "BIAS_OK back: READY with DRV_EN");

    // ---- CLK stopped while on: BIAS_OK falling (VG2 drooping with the pump stopped) clears
    // READY with no clock edge; DRV_EN waits for an edge. BIAS_OK back before the clock.
    @(negedge CLK) clk_run = 1'b0;
    #100 BIAS_OK = 1'b0;
    #1 check(!READY && DRV_EN && BIAS_EN, "CLK stopped: BIAS_OK low cleared READY with no edge");
    #100 BIAS_OK = 1'b1;
    #1 check(READY === 1'b1, "CLK stopped: READY back with BIAS_OK");
    clk_run = 1'b1;
    cycles(3);

    // ---- Turn-off with CLK stopped: EN low clears both enables with no clock edge.
    @(negedge CLK) clk_run = 1'b0;
    #100 EN = 1'b0;
    #1 check(known() && !BIAS_EN && !DRV_EN && !READY, "CLK stopped: EN low cleared BIAS_EN, DRV_EN, READY");
    #500 check(!BIAS_EN && !DRV_EN, "CLK stopped: enables stay low");
    // EN back while CLK is still stopped: nothing may turn on without clock edges.
    EN = 1'b1;
    #500 check(!BIAS_EN && !DRV_EN, "CLK stopped: EN high alone does not turn on");
    clk_run = 1'b1;
    // The stopped time counts as off time only by clock edges: BIAS_EN low >= OFF_MIN cycles
    // of edges after the restart.
    t0 = $realtime;
    wait (BIAS_EN === 1'b1);
    check($realtime - t0 >= OFF_MIN * TCLK, "CLK restarted: BIAS_EN waited OFF_MIN cycles of edges");
    wait (DRV_EN === 1'b1);

    // ---- RST_N low while on: both enables low at once, known outputs; synchronous release.
    #7 RST_N = 1'b0;
    #1 check(known() && !BIAS_EN && !DRV_EN && !READY, "RST_N low: enables cleared at once");
    cycles(3);
    #5 RST_N = 1'b1;
    t0 = $realtime;
    wait (BIAS_EN === 1'b1);
    check($realtime - t0 >= OFF_MIN * TCLK, "after RST_N: BIAS_EN waited OFF_MIN cycles");
    wait (DRV_EN === 1'b1);

    // ---- Short off pulses: EN low 2 cycles longer than the 2-flop synchroniser (4 cycles),
    // at 8 phases against CLK; BIAS_EN must stay low >= OFF_MIN cycles each time.
    min_bias_low = 1e9;
    for (k = 0; k < 8; k++) begin
      cycles(2);
      #(k * TCLK / 8 + 0.3) EN = 1'b0;
      #1 check(!BIAS_EN && !DRV_EN, $sformatf("short pulse %0d: enables cleared", k));
      #(4 * TCLK) EN = 1'b1;
      wait (DRV_EN === 1'b1);
    end
    check(min_bias_low >= OFF_MIN * TCLK, $sformatf("short pulses: least BIAS_EN low time %0.1f ns >= %0.1f ns",
                                                   min_bias_low, OFF_MIN * TCLK));
    check(min_bias_low <= (OFF_MIN + 2) * TCLK, $sformatf("short pulses: least BIAS_EN low time %0.1f ns within OFF_MIN + 2 cycles",
                                                   min_bias_low));

    // ---- BIAS_OK low through the settling wait: DRV_EN waits for it.
    EN = 1'b0;
    BIAS_OK = 1'b0;
    cycles(OFF_MIN + 4);
    EN = 1'b1;
    wait (BIAS_EN === 1'b1);
    cycles(N_ON + 10);
    #1 check(!DRV_EN && !READY, "BIAS_OK low: DRV_EN waits after the settling wait");
    BIAS_OK = 1'b1;
    cycles(4);
    #1 check(DRV_EN && READY, "BIAS_OK high later: DRV_EN and READY follow");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "pa_ctrl bench failed");
    $finish;
  end

  // A run that hangs in a wait is a failure, not a pass.
  initial begin
    #200000;
    $display("FAIL: time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "pa_ctrl bench timed out");
  end
endmodule
