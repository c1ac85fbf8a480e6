# groups.tcl: OpenSTA lists every path of one group of paths_groups with its wires, at one input slew.
# Environment: TLA_LIBERTY (the group's library), TLA_VERILOG, TLA_TOP, TLA_SPEF, TLA_SDC, TLA_SLEW_PS (the
# transition of every input port, an ideal ramp). The input ports' nets have no wire, so the SPEF leaves exactly
# those drivers unannotated. `tla paths groups` reads the log: any Warning or Error line fails the run.
foreach lib $::env(TLA_LIBERTY) {
  read_liberty $lib
}
read_verilog $::env(TLA_VERILOG)
link_design $::env(TLA_TOP)
read_spef $::env(TLA_SPEF)
report_parasitic_annotation -report_unannotated
read_sdc $::env(TLA_SDC)
set_input_transition $::env(TLA_SLEW_PS) [all_inputs]

puts "tla_paths"
report_checks -unconstrained -group_path_count 100000 -endpoint_path_count 100000 \
  -format full_clock_expanded -fields {input_pins} -digits 4
puts "tla_end"
