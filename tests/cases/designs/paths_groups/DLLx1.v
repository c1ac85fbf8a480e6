// paths_DLLx1: the DLLx1 group of paths_groups, a low latch and a second one held transparent behind it
module paths_DLLx1 (
  input  logic clk,
  input  logic d,
  output logic q1,
  output logic q2
);
  always_latch if (!clk) q1 = d;

  // Tie the enable low, so that OpenSTA times D to Q through this latch. TLA_DLLx1 names the set's cell.
  `TLA_DLLx1 open (.CLK(1'b0), .D(q1), .Q(q2));
endmodule
