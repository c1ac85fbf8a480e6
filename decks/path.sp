* path: the mapped design with its wires, one transient from a set state
* tla paths fills one copy per input slew: the cells' prepared netlists, each net's R and C from the design's
* SPEF, and each input port driven by its testbench cell (NAME.drive.csv), whose input takes a straight ramp per
* event. The supply is fed as in arc_delay.sp. With uic the transient starts from the .ic nodes and 0 V elsewhere;
* without it, from an operating point that holds the .ic nodes, which a storage node needs to keep its level
* against the 0 V pieces of its own net.
.include {models}
{cells}
.temp {temp}
.options method=gear klu
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1m
Csupply vdd 0 1f
{sources}
{instances}
{wires}
{initial}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {tstep} {tstop} 0 {tmax}{uic}
let points = length(time)
let t_last = time[points - 1]
echo "POINTS $&points $&t_last"
wrdata {waves} {vectors}
.endc
.end
