// unbal_12_d: the ports of RC tree unbal_12_d, written by tla trees beside unbal_12_d.spef
module unbal_12_d (in, s1, s2);
  input in;
  output s1;
  output s2;
  wire unbal_12_d;
  assign unbal_12_d = in;
  assign s1 = unbal_12_d;
  assign s2 = unbal_12_d;
endmodule
