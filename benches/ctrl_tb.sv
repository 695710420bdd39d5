// ---------------------------------------------------------------------------
// ctrl_tb.sv: pitsplit_ctrl against its reference model
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module ctrl_tb;

  // ---- bench settings ----
  localparam realtime HALF     = 41.667;   // 12 MHz clock
  localparam realtime T_SAMPLE = 2.0;      // check after each clock edge
  localparam realtime T_ASYNC  = 1.0;      // pins safe this soon after a request
  localparam realtime T_STEP   = 100.0;    // checks while the clock is stopped
  localparam int      RUN_MIN  = 12;       // RUN cycles after each directed wake
  localparam int      N_RAND   = 80;       // random requests
  localparam int      N_PRINT  = 20;       // mismatches printed
  localparam realtime T_LIMIT  = 2.0e6;    // watchdog, 2 ms

  // ---- reference model: architecture sections 2, 4 and 5 ----
  // Edges counted from the release of both requests: two through the release synchroniser,
  // then PRECHARGE 8, BOOTSTRAP REFRESH 4 (R2 joins in its last), then RUN from PHI1.
  localparam int N_SYNC = 2;
  localparam int N_PRE  = 8;
  localparam int N_REF  = 4;
  localparam int N_REFS = N_SYNC + N_PRE;            // first refresh edge
  localparam int N_RUN  = N_SYNC + N_PRE + N_REF;    // first RUN edge

  // pin vector: {ready, pre_n, en_h_n[2:0], en_l_n[1:0], en_in_n[1:0], en_r_n[2:0], en_g_n[2:0]}
  function automatic logic [14:0] model(input bit hold, input int n);
    bit g1, g2, g3, r1, r2, r3, ina, inb, la, lb, h1, h2, h3, pre, rdy;
    int p;
    {g1, g2, g3, r1, r2, r3, ina, inb, la, lb, h1, h2, h3, rdy} = '0;
    pre = 1'b1;
    if (!hold && n >= N_REFS && n < N_RUN) begin
      // bootstrap refresh: ground switches on, R2 in the last cycle
      pre = 1'b0;
      {g1, g2, g3} = 3'b111;
      r2 = (n == N_RUN - 1);
    end else if (!hold && n >= N_RUN) begin
      // RUN: switch table, section 4 (p = 0 is PHI1)
      p   = (n - N_RUN) % 3;
      pre = 1'b0;
      rdy = 1'b1;
      g1  = (p == 0);  g2 = (p == 1);  g3 = (p == 2);
      r1  = (p != 0);  r2 = (p != 1);  r3 = (p != 2);
      ina = (p == 0);  inb = (p == 2);
      la  = (p == 0);  lb = (p == 1);
      h1  = (p == 0);  h2 = (p == 1);  h3 = (p == 2);
    end
    return {rdy, !pre, !h3, !h2, !h1, !lb, !la, !inb, !ina, !r3, !r2, !r1, !g3, !g2, !g1};
  endfunction

  // modes: 0 precharge (synchroniser included), 1 refresh, 2..4 PHI1..PHI3
  function automatic int mode_of(input int n);
    if (n < N_REFS) return 0;
    if (n < N_RUN)  return 1;
    return 2 + (n - N_RUN) % 3;
  endfunction

  function automatic string mode_name(input bit hold, input int n);
    if (hold) return "hold";
    case (mode_of(n))
      0: return $sformatf("precharge, edge %0d", n);
      1: return $sformatf("refresh, edge %0d", n);
      default: return $sformatf("PHI%0d", mode_of(n) - 1);
    endcase
  endfunction

  function automatic string pin_name(input int i);
    case (i)
      0: return "en_g_n[0]";   1: return "en_g_n[1]";   2: return "en_g_n[2]";
      3: return "en_r_n[0]";   4: return "en_r_n[1]";   5: return "en_r_n[2]";
      6: return "en_in_n[0]";  7: return "en_in_n[1]";
      8: return "en_l_n[0]";   9: return "en_l_n[1]";
      10: return "en_h_n[0]";  11: return "en_h_n[1]";  12: return "en_h_n[2]";
      13: return "pre_n";      default: return "ready";
    endcase
  endfunction

  // ---- device ----
  logic clk = 1'b0;
  logic rst_n, pd;
  logic [2:0] en_g_n, en_r_n, en_h_n;
  logic [1:0] en_in_n, en_l_n;
  logic pre_n, ready;

  pitsplit_ctrl dut (
      .clk, .rst_n, .pd, .en_g_n, .en_r_n, .en_in_n, .en_l_n, .en_h_n, .pre_n, .ready
  );

  wire [14:0] q = {ready, pre_n, en_h_n, en_l_n, en_in_n, en_r_n, en_g_n};

  // ---- clock: free-running, stoppable at either level ----
  bit clk_en = 1'b1;
  always #(HALF) if (clk_en) clk = ~clk;

  // ---- model state ----
  wire hold = (rst_n !== 1'b1) || (pd !== 1'b0);
  int  n = 0;
  always @(posedge clk or posedge hold)
    if (hold) n <= 0;
    else      n <= n + 1;

  // ---- checker ----
  int unsigned checks = 0, failures = 0, glitches = 0;
  int unsigned nchg[15];
  logic [14:0] q_evt, q_chk;
  bit hold_moved = 1'b1;

  always @(q) begin
    for (int i = 0; i < 15; i++) if (q[i] !== q_evt[i]) nchg[i]++;
    q_evt = q;
  end
  always @(hold) hold_moved = 1'b1;

  task automatic check(input string where);
    logic [14:0] e;
    string bad;
    e = model(hold, n);
    checks++;
    if (q !== e) begin
      failures++;
      bad = "";
      for (int i = 0; i < 15; i++) if (q[i] !== e[i]) bad = {bad, " ", pin_name(i)};
      if (failures <= N_PRINT)
        $display("ctrl_tb: mismatch at %0.3f ns (%s, %s): pins %b, model %b:%s",
                 $realtime, where, mode_name(hold, n), q, e, bad);
    end
    // a pin that moved more than once between two checks pulsed (clock edges only)
    if (!hold_moved)
      for (int i = 0; i < 15; i++)
        if (nchg[i] > ((q[i] !== q_chk[i]) ? 1 : 0)) begin
          glitches++;
          failures++;
          if (failures <= N_PRINT)
            $display("ctrl_tb: %s pulsed before %0.3f ns (%s, %s)",
                     pin_name(i), $realtime, where, mode_name(hold, n));
        end
    for (int i = 0; i < 15; i++) nchg[i] = 0;
    q_chk = q;
    hold_moved = 1'b0;
  endtask

  always @(posedge clk) begin #(T_SAMPLE); check("after rising edge"); end
  always @(negedge clk) begin #(T_SAMPLE); check("after falling edge"); end
  always @(posedge hold) begin #(T_ASYNC); check("request"); end
  always @(negedge hold) begin #(T_ASYNC); check("release"); end

  // ---- coverage: requests by mode, clock running [0] or stopped [1] ----
  int unsigned seen[5][2];
  int unsigned wakes = 0;
  always @(posedge hold)
    if ($realtime > 0) seen[mode_of(n)][clk_en ? 0 : 1]++;

  // ---- stimulus helpers ----
  int unsigned plan_edges = 0, plan_checks = 0;
  integer seed = 32'h5eed_0c71;

  task automatic cycles(input int k);
    repeat (k) @(posedge clk);
    plan_edges += k;
  endtask

  task automatic stopped_checks(input int k, input string where);
    repeat (k) begin
      #(T_STEP);
      check(where);
    end
    plan_checks += k;
  endtask

  // clock stopped low (after the next falling edge) or high (at once, just after a rising edge)
  task automatic stop_clock(input bit high);
    if (!high) @(negedge clk);
    clk_en = 1'b0;
  endtask

  task automatic start_clock;
    clk_en = 1'b1;
  endtask

  task automatic request(input int src, input bit on);
    // 0 pd, 1 rst_n, 2 both
    if (src != 1) pd = on;
    if (src != 0) rst_n = !on;
  endtask

  // from a release (edge count 0): the whole wake and RUN_MIN cycles of RUN
  task automatic wake;
    cycles(N_RUN + RUN_MIN);
    wakes++;
  endtask

  // from a release: to edge count at, a request there (clock running, mid-cycle), held three
  // cycles, released mid-cycle, and the wake from it
  task automatic request_running(input int at, input int src);
    cycles(at);
    #(20.0);
    request(src, 1'b1);
    cycles(3);
    #(31.3);
    request(src, 1'b0);
    wake();
  endtask

  // the same with the clock stopped: request and release with no clock, then the clock restarts
  task automatic request_stopped(input int at, input int src, input bit high);
    cycles(at);
    stop_clock(high);
    #(17.3);
    request(src, 1'b1);
    stopped_checks(8, "clock stopped, request");
    #(23.1);
    request(src, 1'b0);
    stopped_checks(4, "clock stopped, released");
    start_clock();
    wake();
  endtask

  function automatic int rnd(input int lo, input int hi);
    return lo + ($unsigned($random(seed)) % (hi - lo + 1));
  endfunction

  // a point of the cycle clear of both clock edges and their checks: 5-38 or 46.7-80 ns
  function automatic realtime rnd_off();
    int ps;
    ps = rnd(0, 66000);
    return (ps < 33000) ? 5.0 + ps / 1000.0 : 46.7 + (ps - 33000) / 1000.0;
  endfunction

  // ---- plan ----
  initial begin
    string which;
    int src, k;
    bit halt, lvl;
    if (!$value$plusargs("design=%s", which)) which = "rtl";
`ifdef __ICARUS__
    $display("ctrl_tb: design %s, simulator Icarus", which);
`elsif VERILATOR
    $display("ctrl_tb: design %s, simulator Verilator", which);
`else
    $display("ctrl_tb: design %s", which);
`endif

    // power-on: reset from time 0, released mid-cycle
    rst_n = 1'b0;
    pd    = 1'b0;
    cycles(4);
    #(29.9);
    rst_n = 1'b1;
    wake();

    // power-down and reset in each RUN phase, clock running
    for (int p = 0; p < 3; p++) request_running(N_RUN + 3 + p, 0);
    for (int p = 0; p < 3; p++) request_running(N_RUN + 6 + p, 1);
    // inside the synchroniser, the precharge, the refresh and its last cycle
    request_running(1, 0);
    request_running(N_SYNC + 4, 0);
    request_running(N_REFS + 1, 0);
    request_running(N_RUN - 1, 0);
    request_running(N_SYNC + 2, 1);
    request_running(N_REFS + 2, 1);
    // power-down with the clock stopped, low and high, in each phase and mode
    for (int p = 0; p < 3; p++) request_stopped(N_RUN + 3 + p, 0, p[0]);
    request_stopped(N_SYNC + 3, 0, 1'b0);
    request_stopped(N_REFS + 1, 0, 1'b1);
    request_stopped(N_RUN + 4, 1, 1'b0);

    // overlapping requests: reset, then pd, reset released first
    cycles(N_RUN + 2);
    #(12.4);
    rst_n = 1'b0;
    cycles(1);
    #(25.0);
    pd = 1'b1;
    cycles(1);
    #(9.0);
    rst_n = 1'b1;
    cycles(2);
    #(33.3);
    pd = 1'b0;
    wake();

    // a 3 ns pd pulse in PHI2
    cycles(N_RUN + 1);
    #(15.0);
    pd = 1'b1;
    #(3.0);
    pd = 1'b0;
    wake();

    // random requests, fixed seed, in any mode and at any point clear of the clock edges
    for (int i = 0; i < N_RAND; i++) begin
      k    = rnd(1, N_RUN + 7);
      src  = rnd(0, 2);
      halt = (rnd(0, 4) == 0);
      lvl  = rnd(0, 1);
      cycles(k);
      if (halt) begin
        stop_clock(lvl);
        #(rnd(1, 300) + 0.37);
        request(src, 1'b1);
        #(rnd(2, 500) + 0.11);
        request(src, 1'b0);
        #(rnd(2, 300) + 0.23);
        check("random, clock stopped");
        plan_checks++;
        start_clock();
      end else if (rnd(0, 2) == 0) begin
        #(rnd(5, 20) + 0.13);
        request(src, 1'b1);
        #(rnd(2, 15) + 0.07);
        request(src, 1'b0);
      end else begin
        #(rnd_off());
        request(src, 1'b1);
        cycles(rnd(1, 4));
        #(rnd_off());
        request(src, 1'b0);
      end
    end
    wake();

    // ---- summary ----
    for (int m = 0; m < 5; m++)
      for (int s = 0; s < 2; s++)
        if (seen[m][s] == 0) begin
          $display("ctrl_tb: plan not covered: no request in mode %0d with the clock %s",
                   m, s ? "stopped" : "running");
          $fatal(1, "ctrl_tb: incomplete plan");
        end
    $display("ctrl_tb: wakes = %0d", wakes);
    $display("ctrl_tb: edges = %0d", plan_edges);
    $display("ctrl_tb: checks = %0d", checks);
    $display("ctrl_tb: checks_min = %0d", 2 * plan_edges + plan_checks);
    $display("ctrl_tb: glitches = %0d", glitches);
    $display("ctrl_tb: failures = %0d", failures);
    if (checks < 2 * plan_edges + plan_checks) $fatal(1, "ctrl_tb: fewer checks than planned");
    $display("ctrl_tb: end");
    $finish;
  end

  initial begin
    #(T_LIMIT);
    $fatal(1, "ctrl_tb: watchdog: the plan did not end by %0.0f ns", T_LIMIT);
  end

endmodule
