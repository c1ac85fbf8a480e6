* pin_cap: input pin capacitance by charge over swing, the pin driven by a straight ramp up and then down
* tla char fills one copy per input pin. The charge is the integral of the driving source's current from the
* start of a ramp until the pin has settled; C = Q / vdd.
.include {models}
.include {netlist}
.temp {temp}
.options method=gear klu
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1m
Csupply vdd 0 1f
{sources}
{instance}
{initial}
.control
tran {tstep} {tstop} 0 {tmax} uic
let points = length(time)
let t_last = time[points - 1]
echo "POINTS $&points $&t_last"
meas tran charge_rise integ i(Vpin) from={t_rise} to={t_rise_end}
meas tran charge_fall integ i(Vpin) from={t_fall} to={t_fall_end}
.endc
.end
