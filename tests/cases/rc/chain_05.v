// chain_05: the ports of RC tree chain_05, written by tla trees beside chain_05.spef
module chain_05 (in, s1);
  input in;
  output s1;
  assign s1 = in;
endmodule
