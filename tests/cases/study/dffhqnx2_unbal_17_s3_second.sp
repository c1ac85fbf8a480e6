* dffhqnx2_unbal_17_s3_second: a second deck for DFFHQNx2 driving unbal_17_s3 at 80 ps, written apart from tla's
* audit_tree template: no .ic and no pacing, the state written by two clock pulses, the tree included from its
* committed unbal_17_s3.sp (not from the rewritten SPEF), a 0.5 ps largest step throughout, a supply with no
* series resistor, .meas in batch mode and another timeline.
.include {models}
.include {netlist}
.temp 25
.options method=gear klu
Vdd vdd 0 0.7
* 80 ps 10-90% is a 100 ps ramp; writes at 100 and 300 ps with D high (QN low); measured edges at 4000 ps (QN
* rises) and 9000 ps (QN falls), each after more than ten times T_D,max (414 ps) of quiet
Vclk clk 0 PWL(0 0 100p 0 110p 0.7 200p 0.7 210p 0 300p 0 310p 0.7 400p 0.7 410p 0 4000p 0 4100p 0.7 8000p 0.7 8010p 0 9000p 0 9100p 0.7)
Vd d 0 PWL(0 0.7 3500p 0.7 3510p 0 8500p 0 8510p 0.7)
X1 0 vdd clk d qn DFFHQNx2_ASAP7_75t_R
.subckt committed_tree in s1 s2
.include {tree}
.ends committed_tree
Xt qn far1 far2 committed_tree
.tran 1p 14000.3p 0 0.5p uic
.meas tran second_rise_driver trig v(clk) val=0.35 td=3900p rise=1 targ v(qn) val=0.35 td=3900p rise=1
.meas tran second_rise_s1 trig v(clk) val=0.35 td=3900p rise=1 targ v(far1) val=0.35 td=3900p rise=1
.meas tran second_rise_s2 trig v(clk) val=0.35 td=3900p rise=1 targ v(far2) val=0.35 td=3900p rise=1
.meas tran second_fall_driver trig v(clk) val=0.35 td=8900p rise=1 targ v(qn) val=0.35 td=8900p fall=1
.meas tran second_fall_s1 trig v(clk) val=0.35 td=8900p rise=1 targ v(far1) val=0.35 td=8900p fall=1
.meas tran second_fall_s2 trig v(clk) val=0.35 td=8900p rise=1 targ v(far2) val=0.35 td=8900p fall=1
.meas tran second_far2_before_rise find v(far2) at=4000p
.meas tran second_far2_before_fall find v(far2) at=9000p
.end
