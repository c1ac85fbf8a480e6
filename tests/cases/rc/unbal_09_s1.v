// unbal_09_s1: the ports of RC tree unbal_09_s1, written by tla trees beside unbal_09_s1.spef
module unbal_09_s1 (in, s1, s2);
  input in;
  output s1;
  output s2;
  wire unbal_09_s1;
  assign unbal_09_s1 = in;
  assign s1 = unbal_09_s1;
  assign s2 = unbal_09_s1;
endmodule
