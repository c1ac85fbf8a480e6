* rc_step: step-drive proof of one RC tree (tla prove fills one copy a tree; rc_session.sp sources it)
* Placeholders, filled by tla ({$...} is ngspice's own variable syntax and stays):
*   tree     tree name, as in NAME.sp and NAME.spef (used only in the printed lines)
*   sp_path  absolute path of the flat fragment NAME.sp (driver node in)
*   vdd      ramp end voltage V in volts, e.g. 0.7
*   t_r      ramp time in seconds: T_D,min(tree)/1000, or t50/1000 when a t50 is measured again
*   save     v(in), the sinks and, with more than one stage, every capacitor's node, as .save lines
*   stages   one filled rc_stage.sp a time stage
* rc_stage.sp's placeholders: tree, stage, stages; hand_over (for a later stage: the source held at vdd, every
* capacitor's ic set to the voltage the stage before ended with, that stage's plot destroyed); tstep, tspan,
* tmax; the word uic after stage 1; sinks, space separated; vdd.
* Printed lines, times in ps of the stage's own clock, the word failed where a measure failed:
*   BEGIN <tree>   (from rc_session.sp)
*   STAGE <tree> <stage> <n_timepoints> <t_first_ps> <t_last_ps>
*   PART <tree> <stage> <sink> <integ_ps> <t10_ps> <t50_ps> <t90_ps> <e_first> <e_last>
*   END <tree>   (a tree without END was cut off: all its sinks are unmeasured)
* integ_ps = integral of (1 - v/V) from the stage's first time point to its last; t10, t50, t90 = times of
* the sink's rising 10/50/90% crossings in the stage; e_first, e_last = 1 - v/V at its first and last point.
.include {sp_path}
* PWL puts a breakpoint at the ramp end, so the step control lands on the corner.
Vdrv in 0 PWL(0 0 {t_r} {vdd})
* LTE control at reltol 1e-6; chgtol/abstol far below fF*V and fF*V/ps so they never set the step.
.options reltol=1e-6 abstol=1e-18 vntol=1e-12 chgtol=1e-24
{save}
.control
let v10 = 0.1*{vdd}
let v50 = 0.5*{vdd}
let v90 = 0.9*{vdd}
set v10 = "$&v10"
set v50 = "$&v50"
set v90 = "$&v90"
{stages}
echo "END {tree}"
.endc
.end
