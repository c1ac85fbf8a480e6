// chain_30: the ports of RC tree chain_30, written by tla trees beside chain_30.spef
module chain_30 (in, s1);
  input in;
  output s1;
  wire chain_30;
  assign chain_30 = in;
  assign s1 = chain_30;
endmodule
