// unbal_24_r7: the ports of RC tree unbal_24_r7, written by tla trees beside unbal_24_r7.spef
module unbal_24_r7 (in, s1, s2, s3, s4, s5, s6, s7, s8, s9, s10);
  input in;
  output s1;
  output s2;
  output s3;
  output s4;
  output s5;
  output s6;
  output s7;
  output s8;
  output s9;
  output s10;
  wire unbal_24_r7;
  assign unbal_24_r7 = in;
  assign s1 = unbal_24_r7;
  assign s2 = unbal_24_r7;
  assign s3 = unbal_24_r7;
  assign s4 = unbal_24_r7;
  assign s5 = unbal_24_r7;
  assign s6 = unbal_24_r7;
  assign s7 = unbal_24_r7;
  assign s8 = unbal_24_r7;
  assign s9 = unbal_24_r7;
  assign s10 = unbal_24_r7;
endmodule
