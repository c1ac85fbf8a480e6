// unbal_17_s3: the ports of RC tree unbal_17_s3, written by tla trees beside unbal_17_s3.spef
module unbal_17_s3 (in, s1, s2);
  input in;
  output s1;
  output s2;
  wire unbal_17_s3;
  assign unbal_17_s3 = in;
  assign s1 = unbal_17_s3;
  assign s2 = unbal_17_s3;
endmodule
