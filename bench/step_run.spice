* SKIPT full-scale step, stimulus and measurement

Idet in 0 dc 0 pwl(0 0 10u 0 10.01u 25u 30u 25u 30.01u 0)

* Feedback resistor copy at full-scale current
* Its far end sits at the reference, as the real one does at X.
Xrfcopy rfcopy refsrc 0 skipt_rf
Irfcopy 0 rfcopy 25u

.control
set num_threads=1
save v(out) v(refsrc) v(rfcopy) v(in)

* Step up at 10 us and back to the dark at 30 us
* The 5 ns step limit resolves the edge peaks, which last 50 to 100 ns.
echo step: transient to 50 us
tran 5n 50u 0 5n

* Average OUT before the step and after it has settled
let dark_out = 1e99
let full_out = 1e99
let rf_volts = 1e99
meas tran dark_out avg v(out) from=8u to=10u
meas tran full_out avg v(out) from=28u to=30u
let rf_drop = v(rfcopy) - v(refsrc)
meas tran rf_volts avg rf_drop from=28u to=30u

* Check that neither window rings
* An oscillating output can average close to the right level, so the swing in each window is bounded.
let dark_top = 1e99
let dark_bottom = -1e99
let full_top = 1e99
let full_bottom = -1e99
meas tran dark_top max v(out) from=8u to=10u
meas tran dark_bottom min v(out) from=8u to=10u
meas tran full_top max v(out) from=28u to=30u
meas tran full_bottom min v(out) from=28u to=30u
let dark_swing_mv = (dark_top - dark_bottom)*1e3
let full_swing_mv = (full_top - full_bottom)*1e3
echo dark_swing_mv = $&dark_swing_mv
echo full_swing_mv = $&full_swing_mv

* Compare the step with the resistor's own value
if dark_out > 1e98 or full_out > 1e98 or rf_volts > 1e98 or dark_swing_mv > 2 or full_swing_mv > 2
  echo OUT was not measured or has not settled in the dark and full-scale windows.
  echo fs_v = failed
  echo gain_err_pct = failed
else
  let fs_v = full_out - dark_out
  let rf_kohm = rf_volts/25u/1e3
  let gain_err_pct = 100*(fs_v/rf_volts - 1)
  echo fs_v = $&fs_v
  echo rf_kohm = $&rf_kohm
  echo gain_err_pct = $&gain_err_pct
end

* Take the peak of each edge against the settled levels
let back_out = 1e99
let rise_peak = -1e99
let fall_peak = 1e99
let in_lowest = 1e99
let back_top = 1e99
let back_bottom = -1e99
meas tran back_out avg v(out) from=48u to=50u
meas tran back_top max v(out) from=48u to=50u
meas tran back_bottom min v(out) from=48u to=50u
meas tran rise_peak max v(out) from=10u to=30u
meas tran fall_peak min v(out) from=30u to=50u
meas tran in_lowest min v(in) from=10u to=50u
let back_swing_mv = (back_top - back_bottom)*1e3
echo back_swing_mv = $&back_swing_mv

if dark_out > 1e98 or full_out > 1e98 or back_out > 1e98 or rise_peak < -1e98 or fall_peak > 1e98 or in_lowest > 1e98 or full_swing_mv > 2 or back_swing_mv > 2
  echo OUT was not measured or has not settled before each edge was judged.
  echo overshoot_rise_pct = failed
  echo overshoot_fall_pct = failed
  echo in_min_v = failed
else
  let overshoot_rise_pct = 100*(rise_peak - full_out)/(full_out - dark_out)
  let overshoot_fall_pct = 100*(back_out - fall_peak)/(full_out - back_out)
  let in_min_v = in_lowest
  echo overshoot_rise_pct = $&overshoot_rise_pct
  echo overshoot_fall_pct = $&overshoot_fall_pct
  echo in_min_v = $&in_min_v
end
.endc
