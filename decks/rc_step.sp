* rc_step: step-drive proof of one RC tree (tla prove fills one copy a tree; rc_session.sp sources it)
* The tree starts at rest at V and the source ramps down to 0, so the response left, e = v/V, equals 1 - v/V of
* a rising step and decays towards 0 V, where a double keeps its precision. Near V it would hold e only to
* 1.1e-16, and weighted by t up to 25 T_D,max that round-off outweighs the second moment of a sink beside the
* driver (-1e-4 ps^2 against 4.4e-4 ps^2 on wide_300_w2/s23).
* Placeholders, filled by tla ({$...} is ngspice's own variable syntax and stays):
*   tree     tree name, as in NAME.sp and NAME.spef (used only in the printed lines)
*   sp_path  absolute path of the flat fragment NAME.sp (driver node in)
*   vdd      the step's height V in volts, e.g. 0.7
*   t_r      ramp time in seconds: T_D,min(tree)/1000, or t50/1000 when a t50 is measured again
*   save     v(in), the sinks and, with more than one stage, every capacitor's node, as .save lines
*   stages   one filled rc_stage.sp a time stage
* rc_stage.sp's placeholders: tree, stage, stages; hand_over (for a later stage: the source held at 0, every
* capacitor's ic set to the voltage the stage before ended with, that stage's plot destroyed); tstep, tspan,
* tmax; the word uic after stage 1; sinks, space separated; vdd.
* Printed lines, times in ps of the stage's own clock, the word failed where a measure failed:
*   BEGIN <tree>   (from rc_session.sp)
*   STAGE <tree> <stage> <n_timepoints> <t_first_ps> <t_last_ps>
*   PART <tree> <stage> <sink> <integ_ps> <tinteg_ps2> <t10_ps> <t50_ps> <t90_ps> <e_first> <e_last>
*   END <tree>   (a tree without END was cut off: all its sinks are unmeasured)
* integ_ps = integral of e from the stage's first time point to its last; tinteg_ps2 = the same integral of t*e,
* t on the stage's own clock; t10, t50, t90 = times in the stage where the sink's response is 10/50/90% done
* (v falls through 0.9, 0.5 and 0.1 of V); e_first, e_last = e at the stage's first and last point.
.include {sp_path}
* PWL puts a breakpoint at the ramp end, so the step control lands on the corner.
Vdrv in 0 PWL(0 {vdd} {t_r} 0)
* LTE control at reltol 1e-6; chgtol/abstol far below fF*V and fF*V/ps so they never set the step.
.options reltol=1e-6 abstol=1e-18 vntol=1e-12 chgtol=1e-24
{save}
.control
let at10 = 0.9*{vdd}
let at50 = 0.5*{vdd}
let at90 = 0.1*{vdd}
set at10 = "$&at10"
set at50 = "$&at50"
set at90 = "$&at90"
{stages}
echo "END {tree}"
.endc
.end
