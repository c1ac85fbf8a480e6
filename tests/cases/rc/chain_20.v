// chain_20: the ports of RC tree chain_20, written by tla trees beside chain_20.spef
module chain_20 (in, s1);
  input in;
  output s1;
  assign s1 = in;
endmodule
