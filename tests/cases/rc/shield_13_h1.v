// shield_13_h1: the ports of RC tree shield_13_h1, written by tla trees beside shield_13_h1.spef
module shield_13_h1 (in, s1, s2);
  input in;
  output s1;
  output s2;
  wire shield_13_h1;
  assign shield_13_h1 = in;
  assign s1 = shield_13_h1;
  assign s2 = shield_13_h1;
endmodule
