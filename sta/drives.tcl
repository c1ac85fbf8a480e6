# drives.tcl: OpenSTA's delay of each driving cell at zero load, at one input slew.
# Environment: TLA_LIBERTY (Liberty files, space separated), TLA_VERILOG (drives.v from `tla paths run`, module
# tla_drives), TLA_DRIVE (PORT CELL FROM_PIN TO_PIN, all space separated), TLA_SLEW_PS. set_driving_cell leaves
# this delay out of a port's arrival, so `tla paths run` adds it back to every path.
foreach lib $::env(TLA_LIBERTY) {
  read_liberty $lib
}
read_verilog $::env(TLA_VERILOG)
link_design tla_drives
set_input_transition $::env(TLA_SLEW_PS) [all_inputs]

# Report each cell's arc with its output left open
foreach {port cell from_pin to_pin} $::env(TLA_DRIVE) {
  puts "tla_drive $port"
  report_dcalc -from [get_pins drive_$port/$from_pin] -to [get_pins drive_$port/$to_pin] -digits 4
}
puts "tla_end"
