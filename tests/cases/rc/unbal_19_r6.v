// unbal_19_r6: the ports of RC tree unbal_19_r6, written by tla trees beside unbal_19_r6.spef
module unbal_19_r6 (in, s1, s2, s3, s4, s5, s6, s7, s8, s9);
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
  wire unbal_19_r6;
  assign unbal_19_r6 = in;
  assign s1 = unbal_19_r6;
  assign s2 = unbal_19_r6;
  assign s3 = unbal_19_r6;
  assign s4 = unbal_19_r6;
  assign s5 = unbal_19_r6;
  assign s6 = unbal_19_r6;
  assign s7 = unbal_19_r6;
  assign s8 = unbal_19_r6;
  assign s9 = unbal_19_r6;
endmodule
