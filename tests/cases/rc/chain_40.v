// chain_40: the ports of RC tree chain_40, written by tla trees beside chain_40.spef
module chain_40 (in, s1);
  input in;
  output s1;
  assign s1 = in;
endmodule
