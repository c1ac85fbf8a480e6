// unbal_39_e9: the ports of RC tree unbal_39_e9, written by tla trees beside unbal_39_e9.spef
module unbal_39_e9 (in, s1, s2);
  input in;
  output s1;
  output s2;
  wire unbal_39_e9;
  assign unbal_39_e9 = in;
  assign s1 = unbal_39_e9;
  assign s2 = unbal_39_e9;
endmodule
