// unbal_08_r3: the ports of RC tree unbal_08_r3, written by tla trees beside unbal_08_r3.spef
module unbal_08_r3 (in, s1, s2, s3, s4);
  input in;
  output s1;
  output s2;
  output s3;
  output s4;
  wire unbal_08_r3;
  assign unbal_08_r3 = in;
  assign s1 = unbal_08_r3;
  assign s2 = unbal_08_r3;
  assign s3 = unbal_08_r3;
  assign s4 = unbal_08_r3;
endmodule
