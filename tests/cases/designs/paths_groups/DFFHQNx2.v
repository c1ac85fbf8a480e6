// paths_DFFHQNx2: the DFFHQNx2 group of paths_groups, two positive-edge flip-flops in a row
module paths_DFFHQNx2 (
  input  logic clk,
  input  logic d,
  output logic qn1,
  output logic qn2
);
  logic first, second;

  // Only QN leaves each flip-flop, because the libraries hold no inverter
  always_ff @(posedge clk) begin
    first <= d;
    second <= ~first;
  end
  assign qn1 = ~first;
  assign qn2 = ~second;
endmodule
