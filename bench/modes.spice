SKIPT modes with the control logic in the run

.include fixture.spice
.include ../spice/skipt_core.spice
.include ../spice/skipt_gain.spice
.include ../spice/skipt_dac.spice
.include ../spice/skipt_tia.spice
.include modes_host.spice
.include control.spice

Xafe vdd 0 ibias ref in out gain dacen t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
+ skipt_analog

* Photocurrent: 2.5 uA through the change to the second gain, a 2.5 uA step in it, then 25 uA for the DAC
Idet in 0 dc 2.5u pwl(0 2.5u 14u 2.5u 14.01u 0 24u 0 24.01u 2.5u 46u 2.5u 46.01u 25u)

* Feedback network copies at their currents, far ends at the reference
* The second gain's copy is the block itself with its switch held open.
Xrfcopy rfcopy rfmid 0 skipt_rf
Xgaincopy vdd 0 rfmid refsrc vdd skipt_gain
Irfcopy 0 rfcopy 2.5u

.control
set num_threads=1
save v(vdd) v(out) v(refsrc) v(rfcopy) v(sdo) v(gain) v(dacen) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
+ v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(b0) v(b1) v(b2) v(b3)
echo modes: transient to 72 us
tran 5n 72u 0 5n
let supply = v(vdd)[length(v(vdd)) - 1]

* Read back every frame bit where the host samples it
let readback_errors = 0
let bit = 0
while bit < length(sdo_times)
  let when = sdo_times[bit]
  let sampled = -1e99
  meas tran sampled find v(sdo) at=$&when
  if sampled < -1e98
    let readback_errors = readback_errors + 1
  else
    if (sampled > supply/2) ne sdo_expected[bit]
      let readback_errors = readback_errors + 1
    end
  end
  let bit = bit + 1
end
echo readback_bits = $&bit
echo readback_errors = $&readback_errors

* Check every control line 1 us after each frame is applied
let line_errors = 0
let frame = 0
let position = 0
while frame < length(apply_times)
  let when = apply_times[frame] + 1u
  foreach line gain dacen t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
    let level = -1e99
    meas tran level find v($line) at=$&when
    let want = lines_expected[position]
    if want > 0.5 and level < 0.9*supply
      let line_errors = line_errors + 1
    end
    if want < 0.5 and abs(level) > 0.1*supply
      let line_errors = line_errors + 1
    end
    let position = position + 1
  end
  let frame = frame + 1
end
echo line_checks = $&position
echo line_errors = $&line_errors

* Average OUT in the settled windows, and refuse a window that still moves
* The windows close each phase: G1 after its change at 2.5 uA, G1 dark, G1 at 2.5 uA, G0 after
* its change at 2.5 uA, G0 at 25 uA, and G0 with the DAC at code 200.
compose window_starts values 1.5u 12u 22u 32u 44u 52u 64u
compose window_ends values 2u 14u 24u 34u 46u 54u 66u
let levels = vector(length(window_starts))
let unsettled = 0
let index = 0
while index < length(window_starts)
  let from = window_starts[index]
  let to = window_ends[index]
  let average = 1e99
  let top = 1e99
  let bottom = -1e99
  meas tran average avg v(out) from=$&from to=$&to
  meas tran top max v(out) from=$&from to=$&to
  meas tran bottom min v(out) from=$&from to=$&to
  let levels[index] = average
  if average > 1e98 or top - bottom > 2m
    let unsettled = unsettled + 1
    echo modes: OUT has not settled between $&from and $&to s
  end
  let index = index + 1
end
let rf_volts = 1e99
let rf_drop = v(rfcopy) - v(refsrc)
meas tran rf_volts avg rf_drop from=32u to=34u

* Time each gain change to 0.1 % of its step
let settle_worst = 0
let change = 0
while change < 2
  let applied = apply_times[change]
  let before = levels[3*change]
  let after = levels[3*change + 1]
  let band = 1e-3*abs(after - before)
  let to = window_ends[3*change + 1]
  let last = 0
  let outside = (abs(v(out) - after) gt band)*(time gt applied)*(time lt to)
  let last = vecmax(outside*time)
  if last < applied
    let unsettled = unsettled + 1
  else
    let settle_us = (last - applied)*1e6
    echo gain_change_{$&change}_settle_us = $&settle_us
    if settle_us > settle_worst
      let settle_worst = settle_us
    end
  end
  let change = change + 1
end

* Compare the second gain with its own resistors, and the DAC's current with 200 steps of IBIAS/50
if unsettled > 0 or rf_volts > 1e98
  echo g1_gain_err_pct = failed
  echo dac_err_pct = failed
  echo gain_settle_us = failed
else
  let g1_step = levels[3] - levels[2]
  let g1_kohm = rf_volts/2.5u/1e3
  let g1_gain_err_pct = 100*(g1_step/rf_volts - 1)
  let g0_kohm = (levels[5] - levels[4])/22.5u/1e3
  let dac_ua = (levels[5] - levels[6])/(g0_kohm*1e3)*1e6
  let dac_err_pct = 100*(dac_ua/20 - 1)
  echo g1_kohm = $&g1_kohm
  echo g1_gain_err_pct = $&g1_gain_err_pct
  echo g0_kohm = $&g0_kohm
  echo dac_ua = $&dac_ua
  echo dac_err_pct = $&dac_err_pct
  echo gain_settle_us = $&settle_worst
end
.endc
