// unbal_30_d: the ports of RC tree unbal_30_d, written by tla trees beside unbal_30_d.spef
module unbal_30_d (in, s1, s2);
  input in;
  output s1;
  output s2;
  wire unbal_30_d;
  assign unbal_30_d = in;
  assign s1 = unbal_30_d;
  assign s2 = unbal_30_d;
endmodule
