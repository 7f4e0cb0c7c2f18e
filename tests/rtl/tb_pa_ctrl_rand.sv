`timescale 1ps/1ps
// Random bench of pa_ctrl against a cycle-level model of its sequencing, run in both Icarus
// and Verilator. Seeded streams of EN, RST_N and BIAS_OK change at any time in the cycle; the
// model keeps every state the design may be in, branching where an input changes within W of
// a clock edge, and each sample of BIAS_EN, DRV_EN and READY must match one of them. Directed
// cases follow: first enables, BIAS_OK lost and back, turn-off with CLK stopped, short off
// pulses. The stimulus never waits on the design, so both simulators see the same one.
module tb_pa_ctrl_rand;
  localparam longint OFF_MIN = 32;
  localparam longint N_ON = 40;
  localparam longint T = 31250;  // ps, 32 MHz
  localparam longint HALF = 15625;
  // A change within W of an edge may be caught by that edge or not; W is of the order of a
  // flop's setup and hold time. Every input holds a level for more than 2 W (MIN_HOLD), so
  // one window sees at most one change of each input.
  localparam longint W = 500;
  localparam longint MIN_HOLD = 2000;
  localparam longint NEVER = 64'h3fff_ffff_ffff_ffff;
  localparam int N_SEEDS = 4;
  localparam int CYCLES = 50000;  // a seed
  localparam int MAX_SHOWN = 100;  // model failures printed
  localparam int MAX_CAND = 64;

  // inputs by index
  localparam int I_RST = 0;
  localparam int I_EN = 1;
  localparam int I_BOK = 2;

  logic CLK, RST_N, EN, BIAS_OK;
  wire BIAS_EN, DRV_EN, READY;

  pa_ctrl #(.OFF_MIN(int'(OFF_MIN)), .N_ON(int'(N_ON))) dut (
      .CLK(CLK), .RST_N(RST_N), .EN(EN), .BIAS_OK(BIAS_OK),
      .BIAS_EN(BIAS_EN), .DRV_EN(DRV_EN), .READY(READY));

  // ---- Random numbers: xorshift32, the same stream in both simulators
  int unsigned rng;

  function automatic int unsigned rnd();
    rng = rng ^ (rng << 13);
    rng = rng ^ (rng >> 17);
    rng = rng ^ (rng << 5);
    return rng;
  endfunction

  // uniform in lo..hi
  function automatic longint rnd_range(longint lo, longint hi);
    return lo + longint'(rnd()) % (hi - lo + 1);
  endfunction

  // ---- Results
  int edges = 0;
  int failures = 0, shown = 0, checks = 0, compares = 0;
  int cov_ambiguous = 0;  // compares where the model allowed more than one outcome

  // Every failure of a check is printed; those of the model, which repeat each cycle once
  // the design has left it, only up to MAX_SHOWN.
  int model_shown = 0;

  task automatic fail(input string check, input string detail);
    failures++;
    if (check != "model" || model_shown < MAX_SHOWN) begin
      if (check == "model") model_shown++;
      $display("FAIL %s t_ps=%0d cycle=%0d %s", check, $time, edges, detail);
      shown++;
    end
  endtask

  task automatic check(input bit ok, input string check_name, input string detail);
    checks++;
    if (!ok) fail(check_name, detail);
  endtask

  // ---- Model of the sequencing, in clock edges
  // rst_edges: edges that saw RST_N high since it rose (2 = reset released)
  // run_edges: edges that saw EN and RST_N high since both were (2 = enable synchronised)
  // bok_pipe:  BIAS_OK as the last two edges saw it; [1] is the synchronised BIAS_OK
  // off_edges: edges since BIAS_EN fell or reset was released, up to OFF_MIN
  // on_edges:  edges since BIAS_EN rose, up to N_ON
  // seen:      an edge saw BIAS_EN and the synchronised BIAS_OK high
  // lost:      the synchronised BIAS_OK was low after seen
  // ok_edges:  edges since the synchronised BIAS_OK rose, up to N_ON
  typedef struct packed {
    logic [1:0] rst_edges;
    logic [1:0] run_edges;
    logic [1:0] bok_pipe;
    logic [7:0] off_edges;
    logic       bias_en;
    logic [7:0] on_edges;
    logic       seen;
    logic       lost;
    logic [7:0] ok_edges;
    logic       drv_en;
  } model_t;

  function automatic logic [7:0] sat_inc(logic [7:0] v, longint top);
    return (longint'(v) >= top) ? 8'(top) : v + 8'd1;
  endfunction

  // RST_N low clears at once everything behind the reset synchroniser; EN or RST_N low
  // clears the enables and the waits.
  function automatic model_t model_clear(model_t s, logic rst_n, logic en);
    model_t n;
    n = s;
    if (!rst_n) begin
      n.rst_edges = 2'd0;
      n.bok_pipe = 2'b00;
      n.off_edges = 8'd0;
    end
    if (!(rst_n && en)) begin
      n.run_edges = 2'd0;
      n.bias_en = 1'b0;
      n.on_edges = 8'd0;
      n.seen = 1'b0;
      n.lost = 1'b0;
      n.ok_edges = 8'd0;
      n.drv_en = 1'b0;
    end
    return n;
  endfunction

  // One clock edge, from the state before it and the inputs it sees.
  function automatic model_t model_edge(model_t s, logic rst_n, logic en, logic bias_ok);
    model_t n;
    logic rst_done, en_done, bok;
    n = s;
    rst_done = (s.rst_edges == 2'd2);
    en_done = (s.run_edges == 2'd2);
    bok = s.bok_pipe[1];

    n.rst_edges = !rst_n ? 2'd0 : (rst_done ? 2'd2 : s.rst_edges + 2'd1);
    n.run_edges = !(rst_n && en) ? 2'd0 : (en_done ? 2'd2 : s.run_edges + 2'd1);
    n.bok_pipe = rst_done ? {s.bok_pipe[0], bias_ok} : 2'b00;
    n.off_edges = (!rst_done || s.bias_en) ? 8'd0 : sat_inc(s.off_edges, OFF_MIN);

    if (!en_done) begin
      n.bias_en = 1'b0;
      n.on_edges = 8'd0;
      n.seen = 1'b0;
      n.lost = 1'b0;
      n.ok_edges = 8'd0;
      n.drv_en = 1'b0;
    end else begin
      n.bias_en = s.bias_en || (longint'(s.off_edges) == OFF_MIN);
      n.on_edges = s.bias_en ? sat_inc(s.on_edges, N_ON) : 8'd0;
      n.seen = s.seen || (s.bias_en && bok);
      n.lost = s.lost || (s.seen && !bok);
      n.ok_edges = bok ? sat_inc(s.ok_edges, N_ON) : 8'd0;
      // DRV_EN: N_ON edges after BIAS_EN, and after a loss N_ON edges after BIAS_OK's return
      n.drv_en = s.bias_en && bok && (longint'(s.on_edges) + 1 >= N_ON) &&
                 (!s.lost || longint'(s.ok_edges) + 1 >= N_ON);
    end
    return n;
  endfunction

  function automatic logic [2:0] model_out(model_t s);
    // READY also takes BIAS_OK as it comes, so that a stopped clock cannot hold it high
    return {s.bias_en, s.drv_en, s.drv_en & s.bok_pipe[1] & BIAS_OK};
  endfunction

  // ---- The set of states the design may be in
  model_t cand[MAX_CAND];
  model_t next_cand[MAX_CAND];
  int n_cand = 0, n_next = 0;
  bit model_on = 0;

  task automatic add_next(input model_t s);
    for (int k = 0; k < n_next; k++) if (next_cand[k] == s) return;
    if (n_next == MAX_CAND) begin
      fail("model_overflow", $sformatf("more than %0d states", MAX_CAND));
      return;
    end
    next_cand[n_next] = s;
    n_next++;
  endtask

  task automatic take_next();
    for (int k = 0; k < n_next; k++) cand[k] = next_cand[k];
    n_cand = n_next;
  endtask

  function automatic string bits3(logic [2:0] v);
    return $sformatf("%b%b%b", v[2], v[1], v[0]);
  endfunction

  // Samples BIAS_EN DRV_EN READY against every state; keeps those that match. A sample that
  // matches none is a failure, and the set is then kept whole.
  task automatic compare();
    logic [2:0] got;
    string allowed;
    int keep;
    got = {BIAS_EN, DRV_EN, READY};
    compares++;
    if (DRV_EN !== 1'b0 && BIAS_EN !== 1'b1)
      fail("drv_without_bias", $sformatf("got=%s", bits3(got)));
    if (!model_on) return;
    for (int k = 1; k < n_cand; k++)
      if (model_out(cand[k]) != model_out(cand[0])) begin
        cov_ambiguous++;
        break;
      end
    keep = 0;
    for (int k = 0; k < n_cand; k++)
      if (model_out(cand[k]) === got) begin
        cand[keep] = cand[k];
        keep++;
      end
    if (keep == 0) begin
      allowed = "";
      for (int k = 0; k < n_cand; k++) begin
        if (k > 0) allowed = {allowed, ","};
        allowed = {allowed, bits3(model_out(cand[k]))};
      end
      fail("model", $sformatf("got=%s allowed=%s", bits3(got), allowed));
    end else n_cand = keep;
  endtask

  // ---- Stimulus: clock and scheduled input changes
  longint now_ps = 0;
  longint next_rise = 0, next_fall = HALF;
  longint clk_stop_from = NEVER, clk_stop_until = NEVER;
  longint last_edge = -NEVER;
  longint next_chg[3];
  logic   next_val[3];
  logic   cur[3];
  bit     changed[3];  // changed within the window of the coming or last edge
  longint last_chg[3];
  longint cmp_edge_t = NEVER, cmp_chg_t = NEVER;
  bit     rand_on = 0;

  // coverage
  int cov_window = 0, cov_exact = 0, cov_drv_rise = 0, cov_rewait = 0, cov_off_drv = 0;
  int cov_rst = 0, cov_stopped = 0;

  function automatic bit edge_runs(longint t);
    return !(t >= clk_stop_from && t < clk_stop_until);
  endfunction

  // late: the change goes in after the edge's flops have sampled, in the same time step
  bit late = 0;

  task automatic drive(input int i, input logic v);
    cur[i] = v;
    if (late)
      case (i)
        I_RST: RST_N <= v;
        I_EN: EN <= v;
        default: BIAS_OK <= v;
      endcase
    else
      case (i)
        I_RST: RST_N = v;
        I_EN: EN = v;
        default: BIAS_OK = v;
      endcase
  endtask

  // Hold times of a level, in ps: a mix of short pulses and long stretches for each input.
  function automatic longint draw_hold(int i, logic v);
    int unsigned pick;
    longint hold;
    pick = rnd() % 100;
    if (i == I_RST) hold = v ? rnd_range(1000 * T, 8000 * T) : rnd_range(MIN_HOLD, 6 * T);
    else if (i == I_EN) begin
      if (v) hold = pick < 40 ? rnd_range(MIN_HOLD, 60 * T) : rnd_range(60 * T, 600 * T);
      else hold = pick < 40 ? rnd_range(MIN_HOLD, 5 * T) : rnd_range(5 * T, 80 * T);
    end else begin
      if (v) hold = pick < 15 ? rnd_range(MIN_HOLD, 3 * T) : rnd_range(3 * T, 300 * T);
      else hold = pick < 30 ? rnd_range(MIN_HOLD, 3 * T) : rnd_range(3 * T, 100 * T);
    end
    return hold;
  endfunction

  // Next change of input i after one at time t: on a 10 ps grid, one in eight on an edge and
  // one in eight within W of an edge.
  task automatic draw_next(input int i, input longint t);
    longint tn, near;
    int unsigned pick;
    tn = t + draw_hold(i, cur[i]);
    pick = rnd() % 8;
    near = ((tn + HALF) / T) * T;
    if (pick == 0) tn = near;
    else if (pick == 1) tn = near + 10 * rnd_range(-W / 10, W / 10);
    tn = (tn / 10) * 10;
    if (tn < t + MIN_HOLD) tn = ((t + MIN_HOLD + 9) / 10) * 10;
    next_chg[i] = tn;
    next_val[i] = !cur[i];
  endtask

  task automatic schedule(input int i, input logic v, input longint t);
    next_chg[i] = t;
    next_val[i] = v;
  endtask

  task automatic do_rise();
    next_rise = now_ps + T;
    if (!edge_runs(now_ps)) return;
    CLK = 1'b1;
    edges++;
    last_edge = now_ps;
    cmp_edge_t = now_ps + W + 5;
  endtask

  task automatic do_changes();
    bit in_window;
    for (int i = 0; i < 3; i++)
      if (next_chg[i] == now_ps) begin
        if (now_ps - last_chg[i] < MIN_HOLD)
          fail("stimulus", $sformatf("input %0d held %0d ps", i, now_ps - last_chg[i]));
        last_chg[i] = now_ps;
        if (i != I_BOK && !next_val[i] && DRV_EN === 1'b1) cov_off_drv++;
        if (i == I_RST && !next_val[i]) cov_rst++;
        drive(i, next_val[i]);
        next_chg[i] = NEVER;
        in_window = (now_ps - last_edge <= W) ||
                    (next_rise - now_ps <= W && edge_runs(next_rise));
        if (now_ps == last_edge || (now_ps == next_rise && edge_runs(next_rise))) cov_exact++;
        if (in_window) begin
          changed[i] = 1'b1;
        end else if (model_on) begin
          n_next = 0;
          for (int k = 0; k < n_cand; k++) add_next(model_clear(cand[k], cur[I_RST], cur[I_EN]));
          take_next();
          cmp_chg_t = now_ps + 5;
        end
        if (rand_on) draw_next(i, now_ps);
      end
  endtask

  // The edge's step of the model: each input that changed within W of the edge may be seen
  // old or new. The edge first sees the clears of the levels it sees, then the levels after
  // the window clear again.
  task automatic edge_compare();
    logic seen_rst, seen_en, seen_bok;
    model_t s;
    if (changed[0] || changed[1] || changed[2]) cov_window++;
    if (model_on) begin
      n_next = 0;
      for (int k = 0; k < n_cand; k++)
        for (int combo = 0; combo < 8; combo++) begin
          if ((combo[0] && !changed[0]) || (combo[1] && !changed[1]) || (combo[2] && !changed[2]))
            continue;
          seen_rst = combo[0] ? !cur[I_RST] : cur[I_RST];
          seen_en = combo[1] ? !cur[I_EN] : cur[I_EN];
          seen_bok = combo[2] ? !cur[I_BOK] : cur[I_BOK];
          s = model_clear(cand[k], seen_rst, seen_en);
          s = model_edge(s, seen_rst, seen_en, seen_bok);
          s = model_clear(s, cur[I_RST], cur[I_EN]);
          add_next(s);
        end
      take_next();
    end
    changed[0] = 0;
    changed[1] = 0;
    changed[2] = 0;
    compare();
  endtask

  // Runs every event before t_end. An input change on an edge goes before or after the edge
  // in the same time step, at random.
  task automatic run_until(input longint t_end);
    longint t;
    bit edge_now, chg_now;
    forever begin
      t = next_rise;
      if (next_fall < t) t = next_fall;
      for (int i = 0; i < 3; i++) if (next_chg[i] < t) t = next_chg[i];
      if (cmp_edge_t < t) t = cmp_edge_t;
      if (cmp_chg_t < t) t = cmp_chg_t;
      if (t >= t_end) break;
      if (t > now_ps) #(t - now_ps);
      now_ps = t;
      chg_now = (next_chg[0] == t) || (next_chg[1] == t) || (next_chg[2] == t);
      edge_now = (next_rise == t);
      if (edge_now && chg_now && rnd() % 2 == 1) begin
        do_rise();
        late = 1;
        do_changes();
        late = 0;
      end else begin
        if (chg_now) do_changes();
        if (edge_now) do_rise();
      end
      if (next_fall == t) begin
        CLK = 1'b0;
        next_fall = t + T;
      end
      if (cmp_edge_t == t) begin
        cmp_edge_t = NEVER;
        edge_compare();
      end
      if (cmp_chg_t == t) begin
        cmp_chg_t = NEVER;
        compare();
      end
    end
    if (t_end > now_ps) #(t_end - now_ps);
    now_ps = t_end;
  endtask

  // time of the first edge at or after t, plus an offset
  function automatic longint at_edge(longint t, longint offset);
    return ((t + T - 1) / T) * T + offset;
  endfunction

  // ---- Independent checks on the outputs' edges
  longint t_bias_rise = 0, t_bias_fall = -NEVER, t_drv_rise = 0, t_drv_fall = 0;

  always @(posedge BIAS_EN) begin
    if (t_bias_fall > -NEVER)
      check($time - t_bias_fall >= OFF_MIN * T, "off_min",
            $sformatf("BIAS_EN low %0d ps", $time - t_bias_fall));
    t_bias_rise = $time;
  end
  always @(negedge BIAS_EN) t_bias_fall = $time;
  always @(posedge DRV_EN) begin
    cov_drv_rise++;
    // DRV_EN fell during this BIAS_EN high time: a return after BIAS_OK was lost
    if (t_drv_fall > t_bias_rise) cov_rewait++;
    check(BIAS_EN === 1'b1 && $time - t_bias_rise >= N_ON * T, "on_wait",
          $sformatf("DRV_EN %0d ps after BIAS_EN", $time - t_bias_rise));
    t_drv_rise = $time;
  end
  always @(negedge DRV_EN) t_drv_fall = $time;

  // ---- Directed cases
  longint t0, t1;
  int unsigned seed;
  model_t reset_state;

  // reset, then EN high; BIAS_OK rises at bok_at (ps after BIAS_EN's expected rise)
  task automatic directed_reset(input logic bok);
    t0 = at_edge(now_ps, 7000);
    schedule(I_RST, 1'b0, t0);
    schedule(I_EN, 1'b1, t0 + 2 * T);
    schedule(I_BOK, bok, t0 + 2 * T + 3000);
    run_until(t0 + 4 * T);
    schedule(I_RST, 1'b1, now_ps + 11000);
    t1 = now_ps + 11000;
  endtask

  // short EN low pulse from a running on state
  task automatic off_pulse(input longint phase, input longint width);
    longint tf;
    tf = at_edge(now_ps, phase);
    schedule(I_EN, 1'b0, tf);
    run_until(tf + 5);
    check(BIAS_EN === 1'b0 && DRV_EN === 1'b0 && READY === 1'b0, "off_clear",
          "EN low: enables not cleared at once");
    schedule(I_EN, 1'b1, tf + width);
    run_until(tf + (OFF_MIN + 6) * T);
    check(t_bias_rise > tf && t_bias_rise - tf >= OFF_MIN * T && t_bias_rise - tf <= (OFF_MIN + 2) * T,
          "off_pulse", $sformatf("EN low %0d ps: BIAS_EN low %0d ps", width, t_bias_rise - tf));
  endtask

  task automatic directed();
    longint tb;

    // first enable with BIAS_OK high: BIAS_EN OFF_MIN + 2 to + 3 periods after the release,
    // DRV_EN exactly N_ON periods after BIAS_EN
    directed_reset(1'b1);
    run_until(t1 + (OFF_MIN + 4 + N_ON + 4) * T);
    check(t_bias_rise - t1 > (OFF_MIN + 2) * T && t_bias_rise - t1 <= (OFF_MIN + 3) * T,
          "first_bias", $sformatf("BIAS_EN %0d ps after RST_N", t_bias_rise - t1));
    check(t_drv_rise - t_bias_rise == N_ON * T, "first_drv",
          $sformatf("DRV_EN %0d ps after BIAS_EN", t_drv_rise - t_bias_rise));
    check(DRV_EN === 1'b1 && READY === 1'b1, "first_ready", "not on");

    // first enable with BIAS_OK coming ~1 us after BIAS_EN, as from the reference: the same
    // timing
    schedule(I_EN, 1'b0, at_edge(now_ps, 9000));
    schedule(I_BOK, 1'b0, at_edge(now_ps, 9000) + 40000);
    run_until(now_ps + 10 * T);
    schedule(I_EN, 1'b1, at_edge(now_ps + 40 * T, 21000));
    run_until(now_ps + 40 * T + 6 * T);
    tb = t_bias_rise;
    schedule(I_BOK, 1'b1, tb + 32 * T + 12345);
    run_until(tb + (N_ON + 4) * T);
    check(t_drv_rise - tb == N_ON * T, "late_bok_drv",
          $sformatf("DRV_EN %0d ps after BIAS_EN", t_drv_rise - tb));

    // BIAS_OK only after the wait: DRV_EN 2 to 3 periods after it
    schedule(I_EN, 1'b0, at_edge(now_ps, 9000));
    schedule(I_BOK, 1'b0, at_edge(now_ps, 9000) + 40000);
    run_until(now_ps + 10 * T);
    schedule(I_EN, 1'b1, at_edge(now_ps + 40 * T, 3000));
    run_until(now_ps + 40 * T + 6 * T);
    tb = t_bias_rise;
    t0 = tb + (N_ON + 10) * T + 17770;
    schedule(I_BOK, 1'b1, t0);
    run_until(t0 + 6 * T);
    check(t_drv_rise - t0 > 2 * T && t_drv_rise - t0 <= 3 * T, "after_wait_bok",
          $sformatf("DRV_EN %0d ps after BIAS_OK", t_drv_rise - t0));

    // BIAS_OK lost while on, low 1, 3 and 60 periods: DRV_EN falls 2 to 3 periods after it and
    // rises N_ON + 1 to N_ON + 2 periods after its return
    for (int k = 0; k < 3; k++) begin
      t0 = at_edge(now_ps + 5 * T, 2000 + 9000 * k);
      t1 = t0 + (k == 0 ? 1 : (k == 1 ? 3 : 60)) * T;
      schedule(I_BOK, 1'b0, t0);
      run_until(t0 + T / 2);
      schedule(I_BOK, 1'b1, t1);
      run_until(t1 + (N_ON + 4) * T);
      check(t_drv_fall - t0 > 2 * T && t_drv_fall - t0 <= 3 * T, "bok_loss_clear",
            $sformatf("DRV_EN fell %0d ps after BIAS_OK", t_drv_fall - t0));
      check(t_drv_rise - t1 > (N_ON + 1) * T && t_drv_rise - t1 <= (N_ON + 2) * T, "bok_rewait",
            $sformatf("DRV_EN rose %0d ps after BIAS_OK's return", t_drv_rise - t1));
      check(BIAS_EN === 1'b1 && t_bias_rise < t0, "bok_loss_bias", "BIAS_EN did not stay high");
    end

    // BIAS_OK high at BIAS_EN, lost during the first wait: DRV_EN waits from its return
    schedule(I_EN, 1'b0, at_edge(now_ps, 9000));
    run_until(now_ps + 10 * T);
    schedule(I_EN, 1'b1, at_edge(now_ps + 40 * T, 3000));
    run_until(now_ps + 40 * T + 6 * T);
    tb = t_bias_rise;
    t0 = tb + 10 * T + 4440;
    t1 = t0 + 5 * T + 8880;
    schedule(I_BOK, 1'b0, t0);
    run_until(t0 + T);
    schedule(I_BOK, 1'b1, t1);
    run_until(t1 + (N_ON + 4) * T);
    check(t_drv_rise - t1 > (N_ON + 1) * T && t_drv_rise - t1 <= (N_ON + 2) * T, "wait_rewait",
          $sformatf("DRV_EN rose %0d ps after BIAS_OK's return", t_drv_rise - t1));

    // CLK stopped, then EN falls: the enables drop with no edge and stay low; EN back with
    // CLK still stopped turns nothing on; after the restart BIAS_EN waits OFF_MIN edges
    cov_stopped++;
    clk_stop_from = at_edge(now_ps, 0);
    clk_stop_until = clk_stop_from + 30 * T;
    t0 = clk_stop_from + 3 * T + 7130;
    schedule(I_EN, 1'b0, t0);
    run_until(t0 + 5);
    check(BIAS_EN === 1'b0 && DRV_EN === 1'b0 && READY === 1'b0, "stopped_clk_off",
          $sformatf("CLK stopped, EN low: got=%s", bits3({BIAS_EN, DRV_EN, READY})));
    schedule(I_EN, 1'b1, t0 + 10 * T);
    run_until(clk_stop_until - 1000);
    check(BIAS_EN === 1'b0 && DRV_EN === 1'b0 && CLK === 1'b0, "stopped_clk_hold",
          "enables rose with CLK stopped");
    run_until(clk_stop_until + (OFF_MIN + N_ON + 8) * T);
    check(t_bias_rise - clk_stop_until >= OFF_MIN * T, "stopped_clk_restart",
          $sformatf("BIAS_EN %0d ps after CLK restarted", t_bias_rise - clk_stop_until));
    check(DRV_EN === 1'b1, "stopped_clk_on", "not on again");

    // CLK stopped, then RST_N falls
    clk_stop_from = at_edge(now_ps, 0);
    clk_stop_until = clk_stop_from + 10 * T;
    t0 = clk_stop_from + 2 * T + 1110;
    schedule(I_RST, 1'b0, t0);
    run_until(t0 + 5);
    check(BIAS_EN === 1'b0 && DRV_EN === 1'b0 && READY === 1'b0, "stopped_clk_reset",
          $sformatf("CLK stopped, RST_N low: got=%s", bits3({BIAS_EN, DRV_EN, READY})));
    schedule(I_RST, 1'b1, t0 + 4 * T);
    run_until(clk_stop_until + (OFF_MIN + N_ON + 8) * T);
    clk_stop_from = NEVER;
    clk_stop_until = NEVER;

    // short EN low pulses, half a period to 10 periods, at 8 phases: BIAS_EN low OFF_MIN to
    // OFF_MIN + 2 periods
    for (int k = 0; k < 8; k++) begin
      off_pulse(1000 + k * 3900, (k == 0) ? HALF - 5 : (k == 1 ? T : k * T + 2220));
      run_until(now_ps + (N_ON + 2) * T);
    end
  endtask

  initial begin
    CLK = 1'b0;
    RST_N = 1'b0;
    EN = 1'b0;
    BIAS_OK = 1'b0;
    for (int i = 0; i < 3; i++) begin
      cur[i] = 1'b0;
      next_chg[i] = NEVER;
      changed[i] = 1'b0;
      last_chg[i] = -NEVER;
    end
    rng = 32'h2545_f491;

    // reset across a few edges, then the model starts in the reset state
    run_until(4 * T + 100);
    reset_state = '0;
    cand[0] = model_clear(reset_state, 1'b0, 1'b0);
    n_cand = 1;
    model_on = 1;

    for (int s = 0; s < N_SEEDS; s++) begin
      seed = 32'h9e37_79b9 * (s + 1);
      rng = (seed == 0) ? 32'h1 : seed;
      rand_on = 1;
      for (int i = 0; i < 3; i++) draw_next(i, now_ps);
      run_until(now_ps + CYCLES * T);
      rand_on = 0;
      for (int i = 0; i < 3; i++) next_chg[i] = NEVER;
    end
    run_until(now_ps + 4 * T);

    directed();

    // the random streams must have reached what they are for
    check(cov_window >= 200, "coverage", $sformatf("%0d edges with a change in the window", cov_window));
    check(cov_exact >= 50, "coverage", $sformatf("%0d changes on an edge", cov_exact));
    check(cov_ambiguous >= 20, "coverage", $sformatf("%0d samples with more than one outcome", cov_ambiguous));
    check(cov_drv_rise >= 200, "coverage", $sformatf("%0d DRV_EN rises", cov_drv_rise));
    check(cov_rewait >= 50, "coverage", $sformatf("%0d DRV_EN rises after BIAS_OK losses", cov_rewait));
    check(cov_off_drv >= 50, "coverage", $sformatf("%0d turn-offs with DRV_EN high", cov_off_drv));
    check(cov_rst >= 10, "coverage", $sformatf("%0d RST_N assertions", cov_rst));

`ifdef VERILATOR
    $write("COVER sim=verilator");
`else
    $write("COVER sim=icarus");
`endif
    $display(" window_edges=%0d edge_changes=%0d ambiguous=%0d drv_rises=%0d rewaits=%0d turnoffs=%0d resets=%0d",
             cov_window, cov_exact, cov_ambiguous, cov_drv_rise, cov_rewait, cov_off_drv, cov_rst);
`ifdef VERILATOR
    $write("SUMMARY pa_ctrl_rand sim=verilator");
`else
    $write("SUMMARY pa_ctrl_rand sim=icarus");
`endif
    $display(" seeds=%0d cycles=%0d edges=%0d compares=%0d checks=%0d failures=%0d shown=%0d",
             N_SEEDS, CYCLES, edges, compares, checks, failures, shown);
    $finish;
  end
endmodule
