// paths_SDFHx1: the SDFHx1 group of paths_groups, two scan flip-flops in a row with scan off
module paths_SDFHx1 (
  input  logic clk,
  input  logic d,
  output logic qn1,
  output logic qn2
);
  // Instantiate both, because Yosys maps no flip-flop onto the scan flop. TLA_SDFHx1 names the set's cell.
  `TLA_SDFHx1 first (.CLK(clk), .SE(1'b0), .D(d), .SI(1'b0), .QN(qn1));
  `TLA_SDFHx1 second (.CLK(clk), .SE(1'b0), .D(qn1), .SI(1'b0), .QN(qn2));
endmodule
