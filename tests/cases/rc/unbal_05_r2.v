// unbal_05_r2: the ports of RC tree unbal_05_r2, written by tla trees beside unbal_05_r2.spef
module unbal_05_r2 (in, s1, s2, s3);
  input in;
  output s1;
  output s2;
  output s3;
  wire unbal_05_r2;
  assign unbal_05_r2 = in;
  assign s1 = unbal_05_r2;
  assign s2 = unbal_05_r2;
  assign s3 = unbal_05_r2;
endmodule
