// chain_05: the ports of RC tree chain_05, written by tla trees beside chain_05.spef
module chain_05 (in, s1);
  input in;
  output s1;
  wire chain_05;
  assign chain_05 = in;
  assign s1 = chain_05;
endmodule
