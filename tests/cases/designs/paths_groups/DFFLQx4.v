// paths_DFFLQx4: the DFFLQx4 group of paths_groups, two negative-edge flip-flops in a row
module paths_DFFLQx4 (
  input  logic clk,
  input  logic d,
  output logic q1,
  output logic q2
);
  logic first, second;

  always_ff @(negedge clk) begin
    first <= d;
    second <= first;
  end
  assign q1 = first;
  assign q2 = second;
endmodule
