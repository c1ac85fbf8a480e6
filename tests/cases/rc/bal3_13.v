// bal3_13: the ports of RC tree bal3_13, written by tla trees beside bal3_13.spef
module bal3_13 (in, s1, s2, s3, s4, s5, s6, s7, s8, s9);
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
  wire bal3_13;
  assign bal3_13 = in;
  assign s1 = bal3_13;
  assign s2 = bal3_13;
  assign s3 = bal3_13;
  assign s4 = bal3_13;
  assign s5 = bal3_13;
  assign s6 = bal3_13;
  assign s7 = bal3_13;
  assign s8 = bal3_13;
  assign s9 = bal3_13;
endmodule
