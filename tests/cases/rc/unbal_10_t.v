// unbal_10_t: the ports of RC tree unbal_10_t, written by tla trees beside unbal_10_t.spef
module unbal_10_t (in, s1, s2, s3, s4, s5);
  input in;
  output s1;
  output s2;
  output s3;
  output s4;
  output s5;
  assign s1 = in;
  assign s2 = in;
  assign s3 = in;
  assign s4 = in;
  assign s5 = in;
endmodule
