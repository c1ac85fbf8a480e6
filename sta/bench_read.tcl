# bench_read.tcl: OpenSTA's read_spef of one file, timed for tla bench.
# Environment: TLA_LIBERTY (a Liberty file), TLA_VERILOG, TLA_TOP (the module), TLA_SPEF. `tla bench` reads the
# log: the time, no Warning or Error line, and every driver annotated.
read_liberty $::env(TLA_LIBERTY)
read_verilog $::env(TLA_VERILOG)
link_design $::env(TLA_TOP)
set start [clock microseconds]
read_spef $::env(TLA_SPEF)
set stop [clock microseconds]
puts "tla_read_spef_seconds [expr {($stop - $start) / 1e6}]"
report_parasitic_annotation
puts "tla_end"
