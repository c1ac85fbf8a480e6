// paths_block: the small sequential block of the timed-path gate
module paths_block (
  input  logic clk_ff,   // the clock, to the clock gate and the flip-flops
  input  logic clk_lat,  // the same clock, to the latch pair
  input  logic ena,
  input  logic d,
  output logic q_pair,
  output logic q_neg,
  output logic q_latch,
  output logic q_scan
);
  logic toggle, pair, neg, hold;

  // Gated group: Yosys places the clock gate on the shared enable. Only the complement of each register
  // leaves its QN-only flip-flop, because the libraries hold no inverter.
  always_ff @(posedge clk_ff)
    if (ena) begin
      toggle <= ~toggle;
      pair <= neg;
    end
  assign q_pair = ~pair;

  always_ff @(negedge clk_ff) neg <= ~toggle;
  assign q_neg = neg;

  // Latch pair: open while the clock is high, then while it is low
  always_latch if (clk_lat) hold = d;
  always_latch if (!clk_lat) q_latch = hold;

  // The scan flip-flop is instantiated here: no flop is mapped onto it
  SDFHx1_ASAP7_75t_R scan (.CLK(clk_ff), .SE(1'b0), .D(q_latch), .SI(1'b0), .QN(q_scan));
endmodule
