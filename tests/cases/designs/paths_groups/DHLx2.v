// paths_DHLx2: the DHLx2 group of paths_groups, a high latch and a second one held transparent behind it
module paths_DHLx2 (
  input  logic clk,
  input  logic d,
  output logic q1,
  output logic q2
);
  always_latch if (clk) q1 = d;

  // Tie the enable high, so that OpenSTA times D to Q through this latch. TLA_DHLx2 names the set's cell.
  `TLA_DHLx2 open (.CLK(1'b1), .D(q1), .Q(q2));
endmodule
