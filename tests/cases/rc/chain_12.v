// chain_12: the ports of RC tree chain_12, written by tla trees beside chain_12.spef
module chain_12 (in, s1);
  input in;
  output s1;
  wire chain_12;
  assign chain_12 = in;
  assign s1 = chain_12;
endmodule
