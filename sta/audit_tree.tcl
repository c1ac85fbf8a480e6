# audit_tree.tcl: OpenSTA times one cell driving one RC tree at one input slew
# Environment: TLA_CALCULATOR, TLA_LIBERTY, TLA_VERILOG, TLA_TOP, TLA_SPEF, TLA_NET, TLA_CLOCK (clock port),
# TLA_RELATED (the arc's related port), TLA_SLEW (ps), TLA_DRIVER (u1/QN), TLA_SINKS (output ports), TLA_PIN_LOADS
# (fF, one per sink), and for a related port that is not the clock TLA_INPUT_DELAY (ps) and TLA_INPUT_EDGE (rise
# or fall, the clock edge it follows). `tla audit` reads the log: any Warning or Error line fails the session.

# Set the calculator before read_spef: switching it later leaves results of the old one in place
set_delay_calculator $::env(TLA_CALCULATOR)
read_liberty $::env(TLA_LIBERTY)
read_verilog $::env(TLA_VERILOG)
link_design $::env(TLA_TOP)
read_spef $::env(TLA_SPEF)

# Print the library's operating point, which tla audit holds to the set's
set conditions [[lindex [get_libs *] 0] default_operating_conditions]
if {$conditions eq "NULL"} {
  puts "tla_conditions none"
} else {
  puts "tla_conditions voltage [$conditions voltage] temperature [$conditions temperature]"
}

# Define the clock and the input slew; the active edge is at 0 ps (rising) or 5000 ps (falling)
set period 10000
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports $::env(TLA_CLOCK)]
set_propagated_clock [get_clocks clk]
set_clock_transition $::env(TLA_SLEW) [get_clocks clk]
set_input_transition $::env(TLA_SLEW) [get_ports $::env(TLA_RELATED)]
if {$::env(TLA_RELATED) ne $::env(TLA_CLOCK)} {
  if {$::env(TLA_INPUT_EDGE) eq "fall"} {
    set_input_delay $::env(TLA_INPUT_DELAY) -clock clk -clock_fall [get_ports $::env(TLA_RELATED)]
  } else {
    set_input_delay $::env(TLA_INPUT_DELAY) -clock clk [get_ports $::env(TLA_RELATED)]
  }
}

# Load the sink pins with set_load: OpenSTA takes a port's load from it, not from the SPEF's *L
foreach sink $::env(TLA_SINKS) load $::env(TLA_PIN_LOADS) {
  set_load -pin_load $load [get_ports $sink]
}

puts "tla_clock rise 0 fall [expr {$period / 2}]"
puts "tla_net"
report_net -digits 9 $::env(TLA_NET)
foreach pin [concat [list $::env(TLA_DRIVER)] $::env(TLA_SINKS)] {
  puts "tla_arrival $pin"
  report_arrival -digits 6 $pin
}
puts "tla_done"
