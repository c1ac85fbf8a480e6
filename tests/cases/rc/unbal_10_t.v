// unbal_10_t: the ports of RC tree unbal_10_t, written by tla trees beside unbal_10_t.spef
module unbal_10_t (in, s1, s2, s3, s4, s5);
  input in;
  output s1;
  output s2;
  output s3;
  output s4;
  output s5;
  wire unbal_10_t;
  assign unbal_10_t = in;
  assign s1 = unbal_10_t;
  assign s2 = unbal_10_t;
  assign s3 = unbal_10_t;
  assign s4 = unbal_10_t;
  assign s5 = unbal_10_t;
endmodule
