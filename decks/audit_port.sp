* audit_port: an ideal ramp drives RC tree {tree} at its input port, output edge {edge} at a slew of {slew} ps
* tla audit fills one copy per tree, slew and edge. The ramp's full swing takes {ramp} ps from 0, after the
* operating point; the tree's R and C are those of the SPEF that OpenSTA reads. Gear, because the trapezoidal rule
* rang on falling edges of wide_300_w2 and put sinks of 0.002 ps up to 0.2% over their T_D; LTE control at reltol
* 1e-7, which holds rc1 at a 10 ps slew within 0.3 fs of its closed form (1e-6 left 1 fs); chgtol and abstol sit
* far below fF*V so they never set the step.
{rc}
Vport {driver} 0 PWL(0 {from} {ramp}p {to})
.options method=gear reltol=1e-7 abstol=1e-18 vntol=1e-12 chgtol=1e-24
.control
tran {tstep} {tstop} 0 {tmax}
let points = length(time)
let t_last = time[points - 1]
echo "POINTS $&points $&t_last"
{sink_measures}
.endc
.end
