// bal2_07: the ports of RC tree bal2_07, written by tla trees beside bal2_07.spef
module bal2_07 (in, s1, s2, s3, s4);
  input in;
  output s1;
  output s2;
  output s3;
  output s4;
  assign s1 = in;
  assign s2 = in;
  assign s3 = in;
  assign s4 = in;
endmodule
