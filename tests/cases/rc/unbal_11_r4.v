// unbal_11_r4: the ports of RC tree unbal_11_r4, written by tla trees beside unbal_11_r4.spef
module unbal_11_r4 (in, s1, s2, s3, s4, s5, s6);
  input in;
  output s1;
  output s2;
  output s3;
  output s4;
  output s5;
  output s6;
  wire unbal_11_r4;
  assign unbal_11_r4 = in;
  assign s1 = unbal_11_r4;
  assign s2 = unbal_11_r4;
  assign s3 = unbal_11_r4;
  assign s4 = unbal_11_r4;
  assign s5 = unbal_11_r4;
  assign s6 = unbal_11_r4;
endmodule
