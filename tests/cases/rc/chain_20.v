// chain_20: the ports of RC tree chain_20, written by tla trees beside chain_20.spef
module chain_20 (in, s1);
  input in;
  output s1;
  wire chain_20;
  assign chain_20 = in;
  assign s1 = chain_20;
endmodule
