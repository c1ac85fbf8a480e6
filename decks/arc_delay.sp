* arc_delay: one timing arc of a sequential cell, both output edges from a set state in one transient
* tla char fills one copy per grid point and side state. The input ramps are straight; the supply is fed
* through 1 mohm onto a 1 fF node, which kept ngspice's step control from stalling on the kit's supply straps.
.include {models}
.include {netlist}
.temp {temp}
.options method=gear klu
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1m
Csupply vdd 0 1f
{sources}
Xdut {ports} {cell}
Cload {out} 0 {load_ff}f
{initial}
.control
tran {tstep} {tstop} 0 {tmax} uic
let points = length(time)
let t_last = time[points - 1]
echo "POINTS $&points $&t_last"
* Event 1: the measured edge at t1 makes output edge {edge_1}
meas tran delay_1 trig v({related}) val={v_in_1} td={t1} {dir_in_1}=1 targ v({out}) val={v_out_1} td={t1} {dir_1}=1
meas tran transition_1 trig v({out}) val={v_slew_from_1} td={t1} {dir_1}=1 targ v({out}) val={v_slew_to_1} td={t1} {dir_1}=1
meas tran before_1 find v({out}) at={t1}
meas tran after_1 find v({out}) at={t1_end}
* Event 2: the measured edge at t2 makes output edge {edge_2}
meas tran delay_2 trig v({related}) val={v_in_2} td={t2} {dir_in_2}=1 targ v({out}) val={v_out_2} td={t2} {dir_2}=1
meas tran transition_2 trig v({out}) val={v_slew_from_2} td={t2} {dir_2}=1 targ v({out}) val={v_slew_to_2} td={t2} {dir_2}=1
meas tran before_2 find v({out}) at={t2}
meas tran after_2 find v({out}) at={t2_end}
.endc
.end
