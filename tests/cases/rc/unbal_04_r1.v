// unbal_04_r1: the ports of RC tree unbal_04_r1, written by tla trees beside unbal_04_r1.spef
module unbal_04_r1 (in, s1);
  input in;
  output s1;
  wire unbal_04_r1;
  assign unbal_04_r1 = in;
  assign s1 = unbal_04_r1;
endmodule
