* rc_step: step-drive proof of one RC tree; tla fills one copy per tree, rc_session.sp sources it.
* Placeholders (tla substitutes each name below where it appears in braces; {$...} is ngspice's own variable syntax and stays):
*   tree     tree name, as in NAME.sp / NAME.spef (used only in the printed lines)
*   sp_path  absolute path of the committed flat fragment NAME.sp (driver node in, sinks s1..)
*   vdd      ramp end voltage V in volts, e.g. 0.7
*   t_r      ramp rise time in seconds, T_D,min(tree)/100, e.g. 8.43e-15
*   tstep    tran print step in seconds; = t_r; only seeds the first step (ngspice starts at tstep/100)
*   tstop    25*T_D,max(tree) in seconds
*   tmax     tstop/2000 in seconds
*   sinks    sink node names, space separated, e.g. "s1 s2 s3"
*   save     the same sinks as save list, e.g. "v(s1) v(s2) v(s3)"
* Printed lines (stdout), one field per quantity, the literal word failed where a meas failed:
*   POINTS <tree> <n_timepoints> <t_last_ps>
*   RESULT <tree> <sink> <m1_ps> <t50_ps> <t10_ps> <t90_ps> <e_end>
*   END <tree>   (a tree without END was cut off: all its sinks are unmeasured)
*   m1_ps  = integral_0^tstop (1 - v/V) dt - t_r/2 ; t50_ps = v(in) 50% rise -> v(sink) 50% rise
*   t10_ps, t90_ps = absolute times of v(sink) 10%/90% rise ; e_end = 1 - v(sink,tstop)/V (settling)
.include {sp_path}
* PWL puts a breakpoint at the ramp end {t_r}, so the step control lands on the corner.
Vdrv in 0 PWL(0 0 {t_r} {vdd})
* LTE control at reltol 1e-6; chgtol/abstol far below fF*V and fF*V/ps so they never set the step.
.options reltol=1e-6 abstol=1e-18 vntol=1e-12 chgtol=1e-24
.save v(in) {save}
.control
* tmax only caps the tail step; T_D,min never sets it, the LTE control resolves the fast sinks.
tran {tstep} {tstop} 0 {tmax}
* no time vector (tran did not run) leaves the word failed; t_last_ps < tstop means tran stopped early
set n_points = failed
set t_last_ps = failed
let points = 0
if length(time) > 0
  let points = length(time)
  let t_last_v = time[points - 1]*1e12
  set n_points = "$&points"
  set t_last_ps = "$&t_last_v"
end
echo "POINTS {tree} $n_points $t_last_ps"
* thresholds as vectors so meas reads plain numbers
let v10 = 0.1*{vdd}
let v50 = 0.5*{vdd}
let v90 = 0.9*{vdd}
foreach sink {sinks}
  * 1 - v/V integrated directly: a near-driver m1 is 1e-3 of tstop, tstop - integ(v/V) would cancel
  let e_{$sink} = 1 - v({$sink})/{vdd}
  meas tran m1i_{$sink} INTEG e_{$sink} FROM=0 TO={tstop}
  meas tran t50_{$sink} TRIG v(in) VAL=$&v50 RISE=1 TARG v({$sink}) VAL=$&v50 RISE=1
  meas tran t10_{$sink} WHEN v({$sink})=$&v10 RISE=1
  meas tran t90_{$sink} WHEN v({$sink})=$&v90 RISE=1
  * a failed meas creates no vector; the if on a missing vector is false, so the word failed stays
  * (if-conditions get $sink bare: ngspice keeps the braces of {$sink} literally there)
  set m1_ps = failed
  set t50_ps = failed
  set t10_ps = failed
  set t90_ps = failed
  if m1i_$sink = m1i_$sink
    let m1_ps_v = (m1i_{$sink} - {t_r}/2)*1e12
    set m1_ps = "$&m1_ps_v"
  end
  if t50_$sink = t50_$sink
    let t50_ps_v = t50_{$sink}*1e12
    set t50_ps = "$&t50_ps_v"
  end
  if t10_$sink = t10_$sink
    let t10_ps_v = t10_{$sink}*1e12
    set t10_ps = "$&t10_ps_v"
  end
  if t90_$sink = t90_$sink
    let t90_ps_v = t90_{$sink}*1e12
    set t90_ps = "$&t90_ps_v"
  end
  * last point of the run is tstop itself; meas FIND AT=tstop can fall just outside the time vector
  set e_end = failed
  if length(e_$sink) = points
    let e_end_v = e_{$sink}[points - 1]
    set e_end = "$&e_end_v"
  end
  echo "RESULT {tree} $sink $m1_ps $t50_ps $t10_ps $t90_ps $e_end"
end
echo "END {tree}"
.endc
.end
