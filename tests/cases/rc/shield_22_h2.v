// shield_22_h2: the ports of RC tree shield_22_h2, written by tla trees beside shield_22_h2.spef
module shield_22_h2 (in, s1, s2);
  input in;
  output s1;
  output s2;
  wire shield_22_h2;
  assign shield_22_h2 = in;
  assign s1 = shield_22_h2;
  assign s2 = shield_22_h2;
endmodule
