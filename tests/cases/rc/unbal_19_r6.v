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
  assign s1 = in;
  assign s2 = in;
  assign s3 = in;
  assign s4 = in;
  assign s5 = in;
  assign s6 = in;
  assign s7 = in;
  assign s8 = in;
  assign s9 = in;
endmodule
