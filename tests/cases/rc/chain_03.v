// chain_03: the ports of RC tree chain_03, written by tla trees beside chain_03.spef
module chain_03 (in, s1);
  input in;
  output s1;
  wire chain_03;
  assign chain_03 = in;
  assign s1 = chain_03;
endmodule
