* stage {stage} of {stages} of {tree}: local time 0 to {tspan} s (placeholders and printed lines: rc_step.sp)
{hand_over}
tran {tstep} {tspan} 0 {tmax} {uic}
set n_points = failed
set t_first_ps = failed
set t_last_ps = failed
let points = 0
if length(time) > 0
  let points = length(time)
  let t_first_v = time[0]*1e12
  let t_last_v = time[points - 1]*1e12
  set n_points = "$&points"
  set t_first_ps = "$&t_first_v"
  set t_last_ps = "$&t_last_v"
end
echo "STAGE {tree} {stage} $n_points $t_first_ps $t_last_ps"
foreach sink {sinks}
  * e = v/V integrated directly: a near-driver m1 is 1e-3 of tstop, tstop - integ(1 - v/V) would cancel
  let e_{$sink} = v({$sink})/{vdd}
  let te_{$sink} = time*e_{$sink}
  meas tran integ_{$sink} INTEG e_{$sink} FROM=0 TO={tspan}
  meas tran tinteg_{$sink} INTEG te_{$sink} FROM=0 TO={tspan}
  meas tran t10_{$sink} WHEN v({$sink})=$at10 FALL=1
  meas tran t50_{$sink} WHEN v({$sink})=$at50 FALL=1
  meas tran t90_{$sink} WHEN v({$sink})=$at90 FALL=1
  * a failed meas creates no vector; the if on a missing vector is false, so the word failed stays
  * (if-conditions get $sink bare: ngspice keeps the braces of {$sink} literally there)
  set integ_ps = failed
  set tinteg_ps2 = failed
  set t10_ps = failed
  set t50_ps = failed
  set t90_ps = failed
  set e_first = failed
  set e_last = failed
  if integ_$sink = integ_$sink
    let integ_v = integ_{$sink}*1e12
    set integ_ps = "$&integ_v"
  end
  if tinteg_$sink = tinteg_$sink
    let tinteg_v = tinteg_{$sink}*1e24
    set tinteg_ps2 = "$&tinteg_v"
  end
  if t10_$sink = t10_$sink
    let t10_v = t10_{$sink}*1e12
    set t10_ps = "$&t10_v"
  end
  if t50_$sink = t50_$sink
    let t50_v = t50_{$sink}*1e12
    set t50_ps = "$&t50_v"
  end
  if t90_$sink = t90_$sink
    let t90_v = t90_{$sink}*1e12
    set t90_ps = "$&t90_v"
  end
  if length(e_$sink) = points
    let e_first_v = e_{$sink}[0]
    let e_last_v = e_{$sink}[points - 1]
    set e_first = "$&e_first_v"
    set e_last = "$&e_last_v"
  end
  echo "PART {tree} {stage} $sink $integ_ps $tinteg_ps2 $t10_ps $t50_ps $t90_ps $e_first $e_last"
end
