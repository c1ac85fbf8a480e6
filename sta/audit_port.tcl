# audit_port.tcl: OpenSTA times one RC tree driven at its input port by an ideal ramp, at one slew
# Environment: TLA_CALCULATOR, TLA_LIBERTY (units and thresholds, no cell), TLA_VERILOG, TLA_TOP, TLA_SPEF,
# TLA_NET, TLA_DRIVER (the input port), TLA_SLEW (ps), TLA_SINKS (output ports), TLA_PIN_LOADS (fF, one per
# sink). `tla audit` reads the log: any Warning or Error line fails the session.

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

# Launch both edges at the port from a virtual clock's rising edge at 0 ps
set period 10000
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]]
set_input_delay 0 -clock clk [get_ports $::env(TLA_DRIVER)]
set_input_transition $::env(TLA_SLEW) [get_ports $::env(TLA_DRIVER)]

# Load the sink pins with set_load: OpenSTA takes a port's load from it, not from the SPEF's *L
foreach sink $::env(TLA_SINKS) load $::env(TLA_PIN_LOADS) {
  set_load -pin_load $load [get_ports $sink]
}

puts "tla_clock rise 0 fall [expr {$period / 2}]"
puts "tla_net"
report_net -digits 9 $::env(TLA_NET)
foreach pin [concat [list $::env(TLA_DRIVER)] $::env(TLA_SINKS)] {
  puts "tla_arrival $pin"
  report_arrival -digits 9 $pin
}
puts "tla_done"
