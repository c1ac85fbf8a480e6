* dffhqnx2_second: a second deck for CLK->QN of DFFHQNx2 at 80 ps and 11.52 fF, written apart from tla's
* arc_delay template: no .ic, the state written by two clock pulses, .meas in batch mode, another timeline.
.include {models}
.include {netlist}
.temp 25
.options method=gear klu
Vdd vdd 0 0.7
* 80 ps 10-90% is a 100 ps ramp; measured edges at 1000 ps (QN rises) and 3000 ps (QN falls)
Vclk clk 0 PWL(0 0 100p 0 110p 0.7 300p 0.7 310p 0 1000p 0 1100p 0.7 2000p 0.7 2010p 0 3000p 0 3100p 0.7)
Vd d 0 PWL(0 0.7 600p 0.7 610p 0 2400p 0 2410p 0.7)
X1 0 vdd clk d qn DFFHQNx2_ASAP7_75t_R
C1 qn 0 11.52f
.tran 1p 4000.3p 0 1p uic
.meas tran second_rise_delay trig v(clk) val=0.35 td=900p rise=1 targ v(qn) val=0.35 td=900p rise=1
.meas tran second_rise_slew trig v(qn) val=0.07 td=900p rise=1 targ v(qn) val=0.63 td=900p rise=1
.meas tran second_fall_delay trig v(clk) val=0.35 td=2900p rise=1 targ v(qn) val=0.35 td=2900p fall=1
.meas tran second_fall_slew trig v(qn) val=0.63 td=2900p fall=1 targ v(qn) val=0.07 td=2900p fall=1
.end
