// chain_12: the ports of RC tree chain_12, written by tla trees beside chain_12.spef
module chain_12 (in, s1);
  input in;
  output s1;
  assign s1 = in;
endmodule
