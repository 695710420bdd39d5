// ---------------------------------------------------------------------------
// ctrl_reset_tb.sv: pitsplit_ctrl's pins known after reset and pd
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module ctrl_reset_tb;

  localparam realtime HALF   = 41.667;   // 12 MHz clock
  localparam int      N      = 6;        // cases, one device each
  localparam int      N_WAKE = 30;       // edges checked after the release
  localparam realtime T_LIMIT = 1.0e5;   // watchdog, 100 us

  // cases, each from time 0 with every flop and latch unknown:
  //   0 rst_n low, clock stopped      1 rst_n low, clock running
  //   2 pd high, clock stopped        3 pd high, clock running
  //   4 pd high, rst_n unknown        5 rst_n low, pd unknown (clock running)
  localparam logic [N-1:0] RST_N0 = 6'b0x_11_00;
  localparam logic [N-1:0] PD0    = 6'bx1_11_00;
  localparam logic [N-1:0] CLK_ON = 6'b11_10_10;

  logic clk = 1'b0;
  always #(HALF) clk = ~clk;

  logic [N-1:0] rst_n, pd, ck_on;
  wire  [N-1:0] ck = ck_on & {N{clk}};
  wire  [14:0]  q[N];

  for (genvar i = 0; i < N; i++) begin : g_dut
    pitsplit_ctrl dut (
        .clk    (ck[i]),
        .rst_n  (rst_n[i]),
        .pd     (pd[i]),
        .en_g_n (q[i][2:0]),
        .en_r_n (q[i][5:3]),
        .en_in_n(q[i][7:6]),
        .en_l_n (q[i][9:8]),
        .en_h_n (q[i][12:10]),
        .pre_n  (q[i][13]),
        .ready  (q[i][14])
    );
  end

  // ---- checker: unknown pin bits ----
  int unsigned checks = 0, unknown = 0;
  int unsigned by_case[N];

  task automatic check(input string where);
    for (int i = 0; i < N; i++)
      for (int b = 0; b < 15; b++) begin
        checks++;
        if (q[i][b] !== 1'b0 && q[i][b] !== 1'b1) begin
          unknown++;
          by_case[i]++;
          if (unknown <= 20)
            $display("ctrl_reset_tb: case %0d pin bit %0d unknown (%b) at %0.3f ns, %s",
                     i, b, q[i][b], $realtime, where);
        end
      end
  endtask

  initial begin
`ifdef __ICARUS__
    $display("ctrl_reset_tb: simulator Icarus");
`endif
    rst_n = RST_N0;
    pd    = PD0;
    ck_on = CLK_ON;
    #(10.0);
    check("held, before any clock edge");
    #(390.3);
    check("held, after clock edges");
    // release, every clock on, the wake checked at each edge
    #(50.0);
    rst_n = '1;
    pd    = '0;
    ck_on = '1;
    repeat (N_WAKE) begin
      @(posedge clk);
      #(2.0);
      check("wake");
    end
    for (int i = 0; i < N; i++)
      $display("ctrl_reset_tb: case %0d unknown bits %0d", i, by_case[i]);
    $display("ctrl_reset_tb: checks = %0d", checks);
    $display("ctrl_reset_tb: checks_min = %0d", N * 15 * (2 + N_WAKE));
    $display("ctrl_reset_tb: unknown_outputs = %0d", unknown);
    if (checks < N * 15 * (2 + N_WAKE)) $fatal(1, "ctrl_reset_tb: fewer checks than planned");
    $display("ctrl_reset_tb: end");
    $finish;
  end

  initial begin
    #(T_LIMIT);
    $fatal(1, "ctrl_reset_tb: watchdog");
  end

endmodule
