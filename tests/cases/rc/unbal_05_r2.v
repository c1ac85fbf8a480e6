// unbal_05_r2: the ports of RC tree unbal_05_r2, written by tla trees beside unbal_05_r2.spef
module unbal_05_r2 (in, s1, s2, s3);
  input in;
  output s1;
  output s2;
  output s3;
  assign s1 = in;
  assign s2 = in;
  assign s3 = in;
endmodule
