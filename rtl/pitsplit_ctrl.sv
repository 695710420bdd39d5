// pitsplit_ctrl: phase generator and wake sequencer of the pitsplit switched-capacitor converter.
//
// clk 12 MHz. A 3-flop one-hot ring makes the phases PHI1, PHI2, PHI3, one clock cycle each, so
// every flying capacitor switches at 4 MHz. All switch enables are active low: each output drives
// a kit inverter into a non-inverting level shifter, so a high *_n pin means "switch off".
//
// Modes (architecture section 5):
//   reset / power-down (rst_n low or pd high, asynchronous, no clock needed):
//       every en_*_n high (all switches off), pre_n low (precharge on), ready low.
//   wake, counted in clk cycles once the release has passed a two-flop synchroniser:
//       PRECHARGE 8 cycles (pre_n low, all enables off),
//       BOOTSTRAP REFRESH 4 cycles (pre_n high, the ground switches G1..G3 on and every other
//           enable off: every B node sits at GND, so every Cb charges to VIN, R2's too, whose X
//           (B2) the precharge leaves at the series string's midpoint, ~2/3 VIN; in the last
//           cycle R2 joins them, T1 to B2 at GND, which empties C1),
//       RUN (enables follow the phases, ready high).
//
// RUN schedule (architecture section 4):
//   PHI1: G1 INa La H1    PHI2: G2 Lb H2    PHI3: G3 INb H3
//   R1 = not PHI1, R2 = not PHI2, R3 = not PHI3 (each R stays on across the edge between its two
//   phases, so it depends on one ring bit only and cannot pulse there).
//
// Glitch freedom: every enable is one two-input gate of one ring flop and the run flop, which is
// steady through RUN, so one input changes at a time. Non-overlap between switches is made by the
// dead-time buffers of the analog level shifters, not here.
//
// Power (design review DR8): only the 3 ring flops see clk in RUN. The synchroniser, the wake
// counter and the pre_n / run flops sit behind a latch-based clock gate whose enable is "not run",
// so their clock stops once RUN is reached. For synthesis on sg13g2 (PITSPLIT_SG13G2 defined) the
// gate is the kit's integrated clock gate sg13g2_lgcp_1; otherwise the same function is written
// as a low-transparent latch and an AND, which simulates identically.

module pitsplit_ctrl (
    input  logic       clk,      // 12 MHz
    input  logic       rst_n,    // asynchronous reset, active low
    input  logic       pd,       // power-down request, asynchronous, active high
    output logic [2:0] en_g_n,   // G1..G3, active low
    output logic [2:0] en_r_n,   // R1..R3, active low
    output logic [1:0] en_in_n,  // INa, INb, active low
    output logic [1:0] en_l_n,   // La, Lb, active low
    output logic [2:0] en_h_n,   // H1..H3, active low
    output logic       pre_n,    // precharge, active low
    output logic       ready     // RUN reached, active high
);

  localparam int unsigned PRECHARGE_CYCLES = 8;
  localparam int unsigned REFRESH_CYCLES   = 4;

  // Asserted by either request, released by both; the release is synchronised below.
  logic arst_n;
  assign arst_n = rst_n & ~pd;

  // ---------------------------------------------------------------- gated clock of the sequencer
  logic run;           // RUN reached: a flop behind the gated clock
  logic gclk;          // clk while not running, held low once running
  logic gate_en;
  assign gate_en = ~run;

`ifdef PITSPLIT_SG13G2
  sg13g2_lgcp_1 u_cg (.GATE(gate_en), .CLK(clk), .GCLK(gclk));
`else
  logic gate_en_l;
  always_latch begin
    if (!clk) gate_en_l = gate_en;
  end
  assign gclk = clk & gate_en_l;
`endif

  // ---------------------------------------------------------------- release synchroniser
  logic [1:0] sync;
  always_ff @(posedge gclk or negedge arst_n) begin
    if (!arst_n) sync <= 2'b00;
    else         sync <= {sync[0], 1'b1};
  end
  logic go;
  assign go = sync[1];

  // ---------------------------------------------------------------- wake counter
  // cnt counts clk cycles from the first edge that sees go. pre_n rises PRECHARGE_CYCLES edges
  // after go rose, run REFRESH_CYCLES edges later; then the gated clock stops and all of this
  // holds its state until the next reset or power-down.
  localparam logic [3:0] CNT_PRE_END = 4'(PRECHARGE_CYCLES - 1);
  localparam logic [3:0] CNT_RUN     = 4'(PRECHARGE_CYCLES + REFRESH_CYCLES - 1);

  // join (R2 on in the refresh's last cycle) rises one cycle before run and stays high, as
  // pre_n does.
  logic [3:0] cnt;
  logic join_r2;
  always_ff @(posedge gclk or negedge arst_n) begin
    if (!arst_n) begin
      cnt     <= '0;
      pre_n   <= 1'b0;
      join_r2 <= 1'b0;
      run     <= 1'b0;
    end else if (go) begin
      cnt <= cnt + 4'd1;
      if (cnt == CNT_PRE_END)      pre_n   <= 1'b1;
      if (cnt == CNT_RUN - 4'd1)   join_r2 <= 1'b1;
      if (cnt == CNT_RUN)          run     <= 1'b1;
    end
  end

  // ---------------------------------------------------------------- phase ring (always clocked)
  // Reset clears the ring; the first clock edge loads 001 (PHI1) and it waits there until run,
  // so RUN starts with a whole PHI1 cycle. Reset-only flops: the kit has no plain set flop.
  (* keep *) logic [2:0] phi;   // kept so that the netlist names the ring
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) phi <= 3'b000;
    else         phi <= {run & phi[1], run & phi[0], ~run | phi[2]};
  end

  // ---------------------------------------------------------------- outputs, one gate each
  // Each pin is its own two-input gate of run and one ring bit: a single gate level, nothing
  // shared between pins (each drives its own kit inverter and level shifter).
  //   pins in PHI_k:     ~(run &  phi[k])
  //   R pins, not PHI_k: ~(run & ~phi[k])
  //   G1 PHI1, G2 PHI2, G3 PHI3; H1 PHI1, H2 PHI2, H3 PHI3 (phi itself)
  //   R1 not PHI1, R2 not PHI2, R3 not PHI3 (~phi)
  // The G pins are on in the refresh too: ~(pre_n & (phi[k] | ~run)), one gate of pre_n, the
  // ring bit and ~run (gate_en). pre_n stays high from the refresh on, so in RUN this is phi[k];
  // at the refresh -> RUN edge G1's ring bit is already high, so G1 stays on with no pulse, and
  // G2, G3 fall once. Grounding every B node in the refresh lets R2's Cb charge (its X, B2, sits
  // at ~2/3 VIN in the precharge, where its refill sees ~0.5 V): without it R2 could not
  // conduct in the first PHI1 and C1 alone fed VOUT_L through La, kicking B1 ~0.4 V below GND
  // (R1 at 2 VIN + 0.4 V).
  // R2 is on in the refresh's last cycle too: ~(join & ~(run & phi[1])), which is ~phi[1] in
  // RUN. With G1 and G2 on it joins T1 to B2 at GND and empties C1 (the precharge leaves it at
  // ~2/3 VIN), so the first PHI1 charges C1 from T1 (B1 pushed up, not down) in place of La
  // pulling T1 into the empty VOUT_L through it. At the refresh -> RUN edge phi[1] is low, so
  // R2 stays on with no pulse. Two nand2 levels; one input moves at a time.
  logic [1:0] on_in, on_l;
  assign on_in = {phi[2], phi[0]};       // INa PHI1, INb PHI3
  assign on_l  = {phi[1], phi[0]};       // La PHI1, Lb PHI2

`ifdef PITSPLIT_SG13G2
  // Kit cells placed by name so that synthesis neither merges equal pins nor splits a pin into
  // two levels (an AND and an inverter), which could pulse at a phase edge.
  for (genvar k = 0; k < 3; k++) begin : g_out3
    (* keep *) sg13g2_o21ai_1  u_g (.A1(phi[k]), .A2(gate_en), .B1(pre_n), .Y(en_g_n[k]));
    if (k == 1) begin : g_r2
      logic r2_off;
      (* keep *) sg13g2_nand2_1 u_r2a (.A(run), .B(phi[k]), .Y(r2_off));
      (* keep *) sg13g2_nand2_1 u_r   (.A(join_r2), .B(r2_off), .Y(en_r_n[k]));
    end else begin : g_r
      (* keep *) sg13g2_nand2b_1 u_r (.A_N(phi[k]), .B(run), .Y(en_r_n[k]));
    end
    (* keep *) sg13g2_nand2_1  u_h (.A(run), .B(phi[k]), .Y(en_h_n[k]));
  end
  for (genvar k = 0; k < 2; k++) begin : g_out2
    (* keep *) sg13g2_nand2_1 u_in (.A(run), .B(on_in[k]), .Y(en_in_n[k]));
    (* keep *) sg13g2_nand2_1 u_l  (.A(run), .B(on_l[k]), .Y(en_l_n[k]));
  end
`else
  assign en_g_n  = ~({3{pre_n}} & (phi | {3{gate_en}}));
  assign en_r_n  = {~(run & ~phi[2]), ~(join_r2 & ~(run & phi[1])), ~(run & ~phi[0])};
  assign en_in_n = ~({2{run}} & on_in);
  assign en_l_n  = ~({2{run}} & on_l);
  assign en_h_n  = ~({3{run}} & phi);
`endif
  assign ready = run;

endmodule
