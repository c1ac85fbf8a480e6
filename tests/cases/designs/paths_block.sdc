# paths_block.sdc: one clock on both clock ports; the data ports change while the clock is low
create_clock -name clk -period 1000 [get_ports {clk_ff clk_lat}]
set_propagated_clock [all_clocks]
set_input_delay 0 -clock clk -clock_fall [get_ports {ena d}]
