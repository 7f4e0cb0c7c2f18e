`timescale 1ns/1ps
// pa_ctrl: enable sequencing of the power amplifier.
//
// Inputs EN, BIAS_OK and the release of RST_N are asynchronous to CLK (32 MHz, 31.25 ns).
// On:  BIAS_EN rises once the synchronised EN is high and BIAS_EN has been low for OFF_MIN
//      cycles; DRV_EN rises N_ON cycles after BIAS_EN while the synchronised BIAS_OK is high.
//      Should the synchronised BIAS_OK fall after it was high with BIAS_EN, the bias is taken
//      as disturbed: DRV_EN waits N_ON cycles again from the synchronised BIAS_OK's return.
// Off: EN low or RST_N low clears BIAS_EN and DRV_EN at once, with no clock edge (a stopped
//      clock must not keep the PA transmitting); the clear is released synchronously, two
//      edges after EN and RST_N are both high again. The decay of VG1 and VG2 (~100 ns) is far
//      slower than the load's ring-down, so dropping both enables together is a safe order.
//      The synchronised BIAS_OK falling clears DRV_EN on the next edge.
// READY = DRV_EN and BIAS_OK, synchronised and as it comes: BIAS_OK falls when VG2 droops,
//      as after the clock stops, and READY must then fall although no edge comes.
module pa_ctrl #(
    // 32 cycles = 1.0 us at 32 MHz: pa_ref's start-up circuit re-arms only after the bias
    // has been off this long, so no off pulse, however short, may give BIAS_EN a shorter
    // low time.
    parameter int OFF_MIN = 32,
    // 40 cycles = 1.25 us at 32 MHz: the reference's worst settling, ramp or re-enable to 1%
    // of VG1 and VG2, is ~1.2 us; the driver swings G1 only once VG1 and VG2 have settled.
    parameter int N_ON = 40
) (
    input  logic CLK,      // 32 MHz logic clock
    input  logic RST_N,    // asynchronous assert, synchronous release
    input  logic EN,       // asynchronous request, 1 = on
    input  logic BIAS_OK,  // from pa_ref, asynchronous
    output logic BIAS_EN,
    output logic DRV_EN,
    output logic READY
);

  localparam int OffW = $clog2(OFF_MIN + 1);
  localparam int OnW = $clog2(N_ON + 1);

  // ---- Reset synchroniser for RST_N alone: clears the counters and BIAS_OK's synchroniser.
  // Two flops: one to catch the asynchronous release, one for a whole cycle to resolve.
  logic [1:0] rst_sync;
  logic       rst_s_n;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_s_n = rst_sync[1];

  // ---- EN synchroniser, which is also the reset synchroniser of the enables.
  // run_arst_n goes low the moment EN or RST_N goes low and clears both flops without a
  // clock; its rise reaches en_s only after two edges (two flops, as for RST_N). en_s is the
  // synchronised EN and the synchronously released clear of BIAS_EN and DRV_EN.
  logic       run_arst_n;
  logic [1:0] en_sync;
  logic       en_s;

  assign run_arst_n = RST_N & EN;

  always_ff @(posedge CLK or negedge run_arst_n) begin
    if (!run_arst_n) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], 1'b1};
  end
  assign en_s = en_sync[1];

  // ---- BIAS_OK synchroniser: two flops, BIAS_OK comes from the analog reference.
  logic [1:0] bok_sync;
  logic       bok_s;

  always_ff @(posedge CLK or negedge rst_s_n) begin
    if (!rst_s_n) bok_sync <= 2'b00;
    else bok_sync <= {bok_sync[0], BIAS_OK};
  end
  assign bok_s = bok_sync[1];

  // ---- Minimum off time of BIAS_EN.
  // off_cnt is held at 0 while BIAS_EN is high, so it restarts from 0 each time BIAS_EN
  // falls; it counts every edge that sees BIAS_EN low and saturates at OFF_MIN. EN low does
  // not hold it, so the off time already spent counts. RST_N clears it, so after power-up
  // BIAS_EN also waits OFF_MIN cycles.
  // BIAS_EN falls without a clock, at any point of the cycle. The first edge that sees it low
  // sets off_cnt to 1, and BIAS_EN may rise again at the edge where off_cnt == OFF_MIN, that
  // is OFF_MIN whole periods after that first edge: the low time is OFF_MIN to OFF_MIN + 1
  // periods (32 cycles = 1.0 to 1.03 us). Should that first edge come too close to the fall,
  // only bit 0 of off_cnt can go metastable (0 -> 1), and either outcome keeps the low time
  // at OFF_MIN periods or more.
  logic [OffW-1:0] off_cnt;
  logic            off_done;

  always_ff @(posedge CLK or negedge rst_s_n) begin
    if (!rst_s_n) off_cnt <= '0;
    else if (BIAS_EN) off_cnt <= '0;
    else if (!off_done) off_cnt <= off_cnt + 1'b1;
  end
  assign off_done = (off_cnt == OffW'(OFF_MIN));

  // ---- BIAS_EN: set on a clock edge, cleared with no clock by EN or RST_N (through en_s).
  always_ff @(posedge CLK or negedge en_s) begin
    if (!en_s) BIAS_EN <= 1'b0;
    else if (off_done) BIAS_EN <= 1'b1;
  end

  // ---- BIAS_OK lost while BIAS_EN is high.
  // bok_seen is set by an edge that sees BIAS_EN and the synchronised BIAS_OK both high. A
  // BIAS_OK still low from the last off time, as after any enable, is not a loss, so the first
  // wait keeps its timing when the reference is slow to report.
  logic bok_seen;
  logic bok_lost;

  always_ff @(posedge CLK or negedge en_s) begin
    if (!en_s) bok_seen <= 1'b0;
    else if (BIAS_EN & bok_s) bok_seen <= 1'b1;
  end
  assign bok_lost = bok_seen & ~bok_s;

  // ---- Settling wait after BIAS_EN, and again after a loss of BIAS_OK.
  // on_cnt is 0 on the edge that raises BIAS_EN and counts one per edge after it, saturating
  // at N_ON - 1. On the edge where on_cnt == N_ON - 1, N_ON whole periods have passed since
  // the edge that raised BIAS_EN, and DRV_EN may rise there (40 cycles = 1.25 us). After a
  // loss it is held at 0 while the synchronised BIAS_OK stays low, so the count starts again
  // on the edge where BIAS_OK's return reaches bok_s.
  logic [OnW-1:0] on_cnt;
  logic           on_done;

  always_ff @(posedge CLK or negedge en_s) begin
    if (!en_s) on_cnt <= '0;
    else if (!BIAS_EN || bok_lost) on_cnt <= '0;
    else if (!on_done) on_cnt <= on_cnt + 1'b1;
  end
  assign on_done = (on_cnt == OnW'(N_ON - 1));

  // ---- DRV_EN: needs BIAS_EN, the settling wait and the synchronised BIAS_OK; the
  // synchronised BIAS_OK falling clears it on the next edge; EN or RST_N clears it with no
  // clock (through en_s).
  always_ff @(posedge CLK or negedge en_s) begin
    if (!en_s) DRV_EN <= 1'b0;
    else DRV_EN <= BIAS_EN & on_done & bok_s;
  end

  // The unsynchronised term only ever clears READY early; READY is a status for logic that
  // synchronises it, so a runt on it is harmless.
  assign READY = DRV_EN & bok_s & BIAS_OK;

endmodule
