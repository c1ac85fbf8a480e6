# paths.tcl: OpenSTA lists every path of the mapped design with its wires, at one input slew.
# Environment: TLA_LIBERTY (Liberty files, space separated), TLA_VERILOG, TLA_TOP, TLA_SPEF, TLA_SDC (the
# clock and the input delays), TLA_DRIVE (each input port's testbench cell as PORT CELL FROM_PIN TO_PIN, all
# space separated), TLA_SLEW_PS (the transition at each driving cell's input). `tla paths run` reads the log:
# any Warning or Error line fails the run.
foreach lib $::env(TLA_LIBERTY) {
  read_liberty $lib
}
read_verilog $::env(TLA_VERILOG)
link_design $::env(TLA_TOP)
read_spef $::env(TLA_SPEF)
report_parasitic_annotation -report_unannotated
read_sdc $::env(TLA_SDC)

# Drive each input port through its cell, as ngspice does
set slew $::env(TLA_SLEW_PS)
foreach {port cell from_pin to_pin} $::env(TLA_DRIVE) {
  set_driving_cell -lib_cell $cell -from_pin $from_pin -pin $to_pin \
    -input_transition_rise $slew -input_transition_fall $slew [get_ports $port]
}

puts "tla_paths"
report_checks -unconstrained -group_path_count 100000 -endpoint_path_count 100000 \
  -format full_clock_expanded -fields {input_pins} -digits 4
puts "tla_end"
