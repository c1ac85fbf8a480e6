// rc1: the ports of RC tree rc1, written by tla trees beside rc1.spef
module rc1 (in, s1);
  input in;
  output s1;
  assign s1 = in;
endmodule
