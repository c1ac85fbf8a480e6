// name_map_ports: the ports of tests/cases/spef/sta/name_map_ports.spef, for OpenSTA's read
module name_map_ports (in, s1, s2);
  input in;
  output s1;
  output s2;
  wire name_map_ports;
  assign name_map_ports = in;
  assign s1 = name_map_ports;
  assign s2 = name_map_ports;
endmodule
