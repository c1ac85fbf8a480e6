* intake_check: one-point proof of a prepared cell netlist
* tla intake fills one copy per cell: the inputs held low, a short transient from a zero start, every output read.
.include {models}
.include {netlist}
.options method=gear klu
.temp {temp}
Vsupply vdd 0 {vdd}
{sources}
{instance}
.control
tran 1p 20.37p 0 1p uic
let points = length(time)
let t_last = time[points - 1]
echo "POINTS $&points $&t_last"
{measures}
.endc
.end
