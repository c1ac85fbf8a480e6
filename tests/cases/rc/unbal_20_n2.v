// unbal_20_n2: the ports of RC tree unbal_20_n2, written by tla trees beside unbal_20_n2.spef
module unbal_20_n2 (in, s1, s2);
  input in;
  output s1;
  output s2;
  wire unbal_20_n2;
  assign unbal_20_n2 = in;
  assign s1 = unbal_20_n2;
  assign s2 = unbal_20_n2;
endmodule
