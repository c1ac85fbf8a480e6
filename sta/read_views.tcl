# read_views.tcl: OpenSTA reads each RC tree's Verilog and SPEF and reports the net and its annotation.
# Environment: TLA_LIBERTY (Liberty files, space separated), TLA_TREES (folder of NAME.v and NAME.spef),
# TLA_NAMES (tree names). `tla check sta` reads the log: any Warning or Error line fails the run.
foreach lib $::env(TLA_LIBERTY) {
  read_liberty $lib
}
foreach tree $::env(TLA_NAMES) {
  read_verilog $::env(TLA_TREES)/$tree.v
  link_design $tree
  read_spef $::env(TLA_TREES)/$tree.spef
  puts "tla_tree $tree"
  report_net -digits 6 $tree
  report_parasitic_annotation -report_unannotated
  puts "tla_end $tree"
}
