`timescale 1ns/1ps
// Reset test of pa_ctrl in Icarus: inputs start unknown, as at power-up, and every output must
// be 0 or 1 from the first clock edge after RST_N is asserted, through reset, release and an
// enable. Three copies see three power-ups: RST_N falling from x, RST_N low from time 0 with
// no edge (as d_cosim starts it), and RST_N asserted again while running, with EN and BIAS_OK
// going unknown in reset.
module tb_pa_ctrl_reset;
  localparam int OFF_MIN = 32;
  localparam int N_ON = 40;
  localparam real TCLK = 31.25;  // 32 MHz
  localparam int N = 3;

  // CLK itself is unknown for the first few ns
  logic CLK;
  logic rst_n0, en0, bok0;
  logic rst_n1 = 1'b0;  // low from time 0: no edge for the flops
  logic en1, bok1;
  logic rst_n2, en2, bok2;
  wire [N-1:0] bias_en, drv_en, ready;

  pa_ctrl #(.OFF_MIN(OFF_MIN), .N_ON(N_ON)) dut0 (
      .CLK(CLK), .RST_N(rst_n0), .EN(en0), .BIAS_OK(bok0),
      .BIAS_EN(bias_en[0]), .DRV_EN(drv_en[0]), .READY(ready[0]));
  pa_ctrl #(.OFF_MIN(OFF_MIN), .N_ON(N_ON)) dut1 (
      .CLK(CLK), .RST_N(rst_n1), .EN(en1), .BIAS_OK(bok1),
      .BIAS_EN(bias_en[1]), .DRV_EN(drv_en[1]), .READY(ready[1]));
  pa_ctrl #(.OFF_MIN(OFF_MIN), .N_ON(N_ON)) dut2 (
      .CLK(CLK), .RST_N(rst_n2), .EN(en2), .BIAS_OK(bok2),
      .BIAS_EN(bias_en[2]), .DRV_EN(drv_en[2]), .READY(ready[2]));

  initial begin
    #3.1 CLK = 1'b0;
    forever #(TCLK / 2) CLK = ~CLK;
  end

  // ---- Samples: at every edge of CLK and every change of an output, once armed
  bit armed[N];
  int samples = 0, unknown = 0, failures = 0;
  bit drv_seen[N];

  function automatic bit is_known(logic v);
    return v === 1'b0 || v === 1'b1;
  endfunction

  task automatic sample(input int k, input string when);
    if (!armed[k]) return;
    samples++;
    if (!is_known(bias_en[k]) || !is_known(drv_en[k]) || !is_known(ready[k])) begin
      unknown++;
      if (unknown <= 100)
        $display("UNKNOWN copy=%0d t_ps=%0d at=%s BIAS_EN=%b DRV_EN=%b READY=%b", k,
                 $time * 1000, when, bias_en[k], drv_en[k], ready[k]);
    end
    if (drv_en[k] === 1'b1) drv_seen[k] = 1;
  endtask

  // A copy is armed by the first rising edge of CLK at or after its RST_N assertion.
  bit asserted[N];
  always @(posedge CLK) begin
    for (int k = 0; k < N; k++) if (asserted[k]) armed[k] = 1;
    #0.1;
    for (int k = 0; k < N; k++) sample(k, "posedge");
  end
  always @(negedge CLK) for (int k = 0; k < N; k++) sample(k, "negedge");
  always @(bias_en or drv_en or ready) begin
    #0;
    for (int k = 0; k < N; k++) sample(k, "change");
  end

  task automatic expect_on(input int k, input string what);
    if (!drv_seen[k]) begin
      failures++;
      $display("FAIL on copy=%0d t_ps=%0d %s: DRV_EN never rose", k, $time * 1000, what);
    end
    drv_seen[k] = 0;
  endtask

  initial begin
    // copy 0: RST_N falls from x while EN and BIAS_OK stay x, then z, then known
    #20.3 rst_n0 = 1'b0;
    asserted[0] = 1;
    #(8 * TCLK) en0 = 1'bz;
    bok0 = 1'bz;
    #(8 * TCLK) en0 = 1'b1;
    bok0 = 1'b1;
    #(3 * TCLK) rst_n0 = 1'b1;
  end

  initial begin
    // copy 1: RST_N low from the start; EN and BIAS_OK x, then known
    asserted[1] = 1;
    #(12 * TCLK + 4.4) en1 = 1'b1;
    bok1 = 1'b0;
    #(5 * TCLK) rst_n1 = 1'b1;
    #(60 * TCLK + 7.7) bok1 = 1'b1;
  end

  initial begin
    // copy 2: runs, then RST_N is asserted with EN and BIAS_OK going x and z in reset
    #5.5 rst_n2 = 1'b0;
    en2 = 1'b1;
    bok2 = 1'b1;
    #(4 * TCLK) rst_n2 = 1'b1;
    asserted[2] = 1;
    #((OFF_MIN + N_ON + 10) * TCLK);
    expect_on(2, "before the second reset");
    #9.9 rst_n2 = 1'b0;
    #3.3 en2 = 1'bx;
    bok2 = 1'bx;
    #(6 * TCLK) en2 = 1'bz;
    bok2 = 1'bz;
    #(6 * TCLK) en2 = 1'b1;
    bok2 = 1'b1;
    #(2 * TCLK + 11.1) rst_n2 = 1'b1;
  end

  initial begin
    #((OFF_MIN + N_ON + 40) * TCLK);
    expect_on(0, "after release");
    #((OFF_MIN + N_ON + 40) * TCLK);
    expect_on(1, "after release");
    expect_on(2, "after the second reset");
    for (int k = 0; k < N; k++)
      if (!armed[k]) begin
        failures++;
        $display("FAIL armed copy=%0d: no clock edge after RST_N's assertion", k);
      end
    $display("SUMMARY pa_ctrl_reset sim=icarus copies=%0d samples=%0d unknown=%0d failures=%0d",
             N, samples, unknown, failures);
    $finish;
  end
endmodule
