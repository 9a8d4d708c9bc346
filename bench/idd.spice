SKIPT supply current

.include fixture.spice
.include ../spice/skipt_core.spice
.include ../spice/skipt_gain.spice
.include ../spice/skipt_dac.spice
.include ../spice/skipt_tia.spice

* Power up from zero, so the current is that of the state the circuit really reaches
.param supply_start=0 supply_rise=10u

Xtia vdd 0 ibias ref in out skipt_tia
Idet in 0 dc 0

.control
set num_threads=1
save vsupply#branch v(out)
tran 20n 40u 0 200n

* Average the supply current once settled
* The source's branch current is negative while it delivers power.
let supply_current = -vsupply#branch
let idd_settled = 1e99
meas tran idd_settled avg supply_current from=30u to=40u

* Check that OUT does not ring, since the mean current of an oscillating circuit means little
let top = 1e99
let bottom = -1e99
meas tran top max v(out) from=30u to=40u
meas tran bottom min v(out) from=30u to=40u
let swing_mv = (top - bottom)*1e3
echo swing_mv = $&swing_mv

if idd_settled > 1e98 or swing_mv > 2
  echo The supply current was not measured or OUT has not settled.
  echo idd_ua = failed
else
  let idd_ua = idd_settled*1e6
  echo idd_ua = $&idd_ua
end
.endc
