// rc1: the ports of RC tree rc1, written by tla trees beside rc1.spef
module rc1 (in, s1);
  input in;
  output s1;
  wire rc1;
  assign rc1 = in;
  assign s1 = rc1;
endmodule
