// unbal_16_r5: the ports of RC tree unbal_16_r5, written by tla trees beside unbal_16_r5.spef
module unbal_16_r5 (in, s1, s2, s3, s4, s5, s6, s7);
  input in;
  output s1;
  output s2;
  output s3;
  output s4;
  output s5;
  output s6;
  output s7;
  wire unbal_16_r5;
  assign unbal_16_r5 = in;
  assign s1 = unbal_16_r5;
  assign s2 = unbal_16_r5;
  assign s3 = unbal_16_r5;
  assign s4 = unbal_16_r5;
  assign s5 = unbal_16_r5;
  assign s6 = unbal_16_r5;
  assign s7 = unbal_16_r5;
endmodule
