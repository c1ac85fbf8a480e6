// paths_ICGx3: the ICGx3 group of paths_groups, the clock gate with its gated clock on a port
module paths_ICGx3 (
  input  logic clk,
  input  logic ena,
  output logic gclk
);
  // Instantiate the clock gate, because clockgate places one only in front of another cell's flip-flops.
  // TLA_ICGx3 names the set's cell.
  `TLA_ICGx3 gate (.CLK(clk), .ENA(ena), .SE(1'b0), .GCLK(gclk));
endmodule
