// bal2_15: the ports of RC tree bal2_15, written by tla trees beside bal2_15.spef
module bal2_15 (in, s1, s2, s3, s4, s5, s6, s7, s8);
  input in;
  output s1;
  output s2;
  output s3;
  output s4;
  output s5;
  output s6;
  output s7;
  output s8;
  assign s1 = in;
  assign s2 = in;
  assign s3 = in;
  assign s4 = in;
  assign s5 = in;
  assign s6 = in;
  assign s7 = in;
  assign s8 = in;
endmodule
