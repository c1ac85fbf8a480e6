// unbal_13_s2: the ports of RC tree unbal_13_s2, written by tla trees beside unbal_13_s2.spef
module unbal_13_s2 (in, s1, s2);
  input in;
  output s1;
  output s2;
  wire unbal_13_s2;
  assign unbal_13_s2 = in;
  assign s1 = unbal_13_s2;
  assign s2 = unbal_13_s2;
endmodule
