// unbal_32_n3: the ports of RC tree unbal_32_n3, written by tla trees beside unbal_32_n3.spef
module unbal_32_n3 (in, s1, s2);
  input in;
  output s1;
  output s2;
  wire unbal_32_n3;
  assign unbal_32_n3 = in;
  assign s1 = unbal_32_n3;
  assign s2 = unbal_32_n3;
endmodule
