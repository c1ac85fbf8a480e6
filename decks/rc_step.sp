* rc_step: step-drive proof of one RC tree (tla prove fills one copy a tree; rc_session.sp sources it)
* Placeholders, filled by tla ({$...} is ngspice's own variable syntax and stays):
*   tree     tree name, as in NAME.sp and NAME.spef (used only in the printed lines)
*   sp_path  absolute path of the flat fragment NAME.sp (driver node in)
*   vdd      ramp end voltage V in volts, e.g. 0.7
*   t_r      ramp time in seconds: T_D,min(tree)/1000, or t50/1000 when a t50 is measured again
*   save     v(in), the sinks and, with more than one stage, every capacitor's node, as .save lines
*   stages   one filled rc_stage.sp a time stage
* Printed lines: "BEGIN <tree>" comes from rc_session.sp, then per stage the STAGE and PART lines of
* rc_stage.sp, then "END <tree>". A tree without END was cut off: all its sinks are unmeasured.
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
