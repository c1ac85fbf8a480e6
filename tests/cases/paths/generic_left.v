// generic_left: a true-polarity use of a QN-only flip-flop, which leaves an inverter no written library holds
module generic_left (
  input  logic clk,
  input  logic d,
  output logic q
);
  always_ff @(posedge clk) q <= d;
endmodule
