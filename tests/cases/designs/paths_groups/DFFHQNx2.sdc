# DFFHQNx2.sdc: the group's clock; d changes while the clock is low
create_clock -name clk -period 1000 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_delay 0 -clock clk -clock_fall [get_ports d]
