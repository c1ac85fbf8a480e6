* audit_tree: a sequential cell drives an RC tree, one arc and both output edges from a set state in one transient
* tla audit fills one copy per cell, arc, side state, tree and input slew. The stimulus is the characteriser's
* (arc_delay.sp), its edges spaced as for a lumped load of {load_ff} fF so that the slowest sink settles. The tree's
* R and C are those of the SPEF that OpenSTA reads, with each sink's pin capacitance. The tree's wire model
* (build/wire/TREE.sp) senses the driver pin through its transfer part, whose ports (played_*) load nothing; tla
* playback's second run puts the model's pi load on the pin in place of the tree. On a slow tree, Vpace's
* breakpoints hold the step to 2 ps around each input edge, where the cell switches.
.include {models}
.include {netlist}
.temp {temp}
.options method=gear klu
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1m
Csupply vdd 0 1f
{sources}
Xdut {ports} {cell}
{tree}
{pace}
{initial}
.control
tran {tstep} {tstop} 0 {tmax} uic
let points = length(time)
let t_last = time[points - 1]
echo "POINTS $&points $&t_last"
* Event 1: the measured edge at t1 makes output edge {edge_1}, at the driver pin and then at each sink and port
meas tran delay_1 trig v({related}) val={v_in_1} td={t1} {dir_in_1}=1 targ v({out}) val={v_out_1} td={t1} {dir_1}=1
meas tran transition_1 trig v({out}) val={v_slew_from_1} td={t1} {dir_1}=1 targ v({out}) val={v_slew_to_1} td={t1} {dir_1}=1
meas tran before_1 find v({out}) at={t1}
meas tran after_1 find v({out}) at={t1_end}
{sink_measures_1}
* Event 2: the measured edge at t2 makes output edge {edge_2}
meas tran delay_2 trig v({related}) val={v_in_2} td={t2} {dir_in_2}=1 targ v({out}) val={v_out_2} td={t2} {dir_2}=1
meas tran transition_2 trig v({out}) val={v_slew_from_2} td={t2} {dir_2}=1 targ v({out}) val={v_slew_to_2} td={t2} {dir_2}=1
meas tran before_2 find v({out}) at={t2}
meas tran after_2 find v({out}) at={t2_end}
{sink_measures_2}
.endc
.end
