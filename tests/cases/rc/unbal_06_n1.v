// unbal_06_n1: the ports of RC tree unbal_06_n1, written by tla trees beside unbal_06_n1.spef
module unbal_06_n1 (in, s1, s2);
  input in;
  output s1;
  output s2;
  wire unbal_06_n1;
  assign unbal_06_n1 = in;
  assign s1 = unbal_06_n1;
  assign s2 = unbal_06_n1;
endmodule
