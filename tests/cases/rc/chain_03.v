// chain_03: the ports of RC tree chain_03, written by tla trees beside chain_03.spef
module chain_03 (in, s1);
  input in;
  output s1;
  assign s1 = in;
endmodule
