* dhlx2_d_q_second: a second deck for D->Q of DHLx2 at 80 ps and 11.52 fF, written apart from tla's arc_delay
* template: no .ic, the latch opened once and left open, .meas in batch mode, another timeline.
.include {models}
.include {netlist}
.temp 25
.options method=gear klu
Vdd vdd 0 0.7
* The latch opens at 100 ps with D low; 80 ps 10-90% is a 100 ps ramp on D, which rises at 1000 ps and falls
* at 2500 ps
Vclk clk 0 PWL(0 0 100p 0 110p 0.7)
Vd d 0 PWL(0 0 1000p 0 1100p 0.7 2500p 0.7 2600p 0)
X1 0 vdd clk d q DHLx2_ASAP7_75t_R
C1 q 0 11.52f
.tran 1p 4000.3p 0 1p uic
.meas tran second_rise_delay trig v(d) val=0.35 td=900p rise=1 targ v(q) val=0.35 td=900p rise=1
.meas tran second_rise_slew trig v(q) val=0.07 td=900p rise=1 targ v(q) val=0.63 td=900p rise=1
.meas tran second_fall_delay trig v(d) val=0.35 td=2400p fall=1 targ v(q) val=0.35 td=2400p fall=1
.meas tran second_fall_slew trig v(q) val=0.63 td=2400p fall=1 targ v(q) val=0.07 td=2400p fall=1
.end
