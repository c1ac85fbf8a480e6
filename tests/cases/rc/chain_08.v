// chain_08: the ports of RC tree chain_08, written by tla trees beside chain_08.spef
module chain_08 (in, s1);
  input in;
  output s1;
  wire chain_08;
  assign chain_08 = in;
  assign s1 = chain_08;
endmodule
