// paths_DLLx1: the DLLx1 group of paths_groups, a low latch and a second one held transparent behind it
module paths_DLLx1 (
  input  logic clk,
  input  logic d,
  input  logic en_open,
  output logic q1,
  output logic q2
);
  always_latch if (!clk) q1 = d;

  // Enable from a port held low by the SDC and the set state, so that OpenSTA times D to Q through this latch
  // with the wire behind it. TLA_DLLx1 names the set's cell.
  `TLA_DLLx1 open (.CLK(en_open), .D(q1), .Q(q2));
endmodule
