# read_sdf.tcl: OpenSTA reads each RC tree's Verilog and SDF, and reports the annotation and each sink's arc.
# Environment: TLA_LIBERTY (Liberty files, space separated), TLA_TREES (folder of NAME.v), TLA_SDF (folder of
# NAME.sdf), TLA_NAMES (tree names). `tla check sdf` reads the log: any Warning or Error line fails the run.
# No SPEF is read here: an annotated INTERCONNECT replaces OpenSTA's own wire delay, so the study's sessions
# never read SDF and this one computes no wire delay.
foreach lib $::env(TLA_LIBERTY) {
  read_liberty $lib
}
foreach tree $::env(TLA_NAMES) {
  read_verilog $::env(TLA_TREES)/$tree.v
  link_design $tree
  read_sdf $::env(TLA_SDF)/$tree.sdf
  puts "tla_tree $tree"
  report_annotated_delay -net -from_in_ports -to_out_ports -report_unannotated

  # Print each arc into an output port as OpenSTA holds it: min and max in seconds, rise and fall.
  foreach port [all_outputs] {
    foreach edge [get_timing_edges -to $port] {
      set line "tla_edge [get_full_name [get_property $edge from_pin]] [get_full_name [get_property $edge to_pin]]"
      foreach arc [$edge timing_arcs] {
        append line " [$arc to_edge_name] [$edge arc_delays $arc]"
      }
      puts $line
    }
  }
  puts "tla_end $tree"
}
