// chain_40: the ports of RC tree chain_40, written by tla trees beside chain_40.spef
module chain_40 (in, s1);
  input in;
  output s1;
  wire chain_40;
  assign chain_40 = in;
  assign s1 = chain_40;
endmodule
