// unbal_11_r4: the ports of RC tree unbal_11_r4, written by tla trees beside unbal_11_r4.spef
module unbal_11_r4 (in, s1, s2, s3, s4, s5, s6);
  input in;
  output s1;
  output s2;
  output s3;
  output s4;
  output s5;
  output s6;
  assign s1 = in;
  assign s2 = in;
  assign s3 = in;
  assign s4 = in;
  assign s5 = in;
  assign s6 = in;
endmodule
