SKIPT full-scale step

.include fixture.spice
.include ../spice/skipt_core.spice
.include ../spice/skipt_wire_loads.spice
.include ../spice/skipt_tia.spice

Xtia vdd 0 ibias ref in out skipt_tia
Idet in 0 dc 0 pwl(0 0 10u 0 10.01u 25u)

* Feedback resistor copy at full-scale current
* Its far end sits at the reference, as the real one does at X.
Xrfcopy rfcopy refsrc 0 skipt_rf
Irfcopy 0 rfcopy 25u

.control
set num_threads=1
save v(out) v(refsrc) v(rfcopy)
tran 10n 30u 0 100n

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
.endc
