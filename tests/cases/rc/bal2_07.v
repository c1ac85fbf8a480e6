// bal2_07: the ports of RC tree bal2_07, written by tla trees beside bal2_07.spef
module bal2_07 (in, s1, s2, s3, s4);
  input in;
  output s1;
  output s2;
  output s3;
  output s4;
  wire bal2_07;
  assign bal2_07 = in;
  assign s1 = bal2_07;
  assign s2 = bal2_07;
  assign s3 = bal2_07;
  assign s4 = bal2_07;
endmodule
