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
  wire bal2_15;
  assign bal2_15 = in;
  assign s1 = bal2_15;
  assign s2 = bal2_15;
  assign s3 = bal2_15;
  assign s4 = bal2_15;
  assign s5 = bal2_15;
  assign s6 = bal2_15;
  assign s7 = bal2_15;
  assign s8 = bal2_15;
endmodule
