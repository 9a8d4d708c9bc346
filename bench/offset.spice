SKIPT dark offset

.include fixture.spice
.include ../spice/skipt_core.spice
.include ../spice/skipt_gain.spice
.include ../spice/skipt_dac.spice
.include ../spice/skipt_tia.spice

* Power up from zero, supply and bias together
.param supply_start=0 supply_rise=20u

Xtia vdd 0 ibias ref in out skipt_tia
Idet in 0 dc 0

.control
set num_threads=1
save v(out) v(refsrc)
tran 20n 60u 0 200n

* Average the settled output against the reference
let dark = v(out) - v(refsrc)
let dark_settled = 1e99
meas tran dark_settled avg dark from=55u to=60u

* Check that the window does not ring
let top = 1e99
let bottom = -1e99
meas tran top max v(out) from=55u to=60u
meas tran bottom min v(out) from=55u to=60u
let swing_mv = (top - bottom)*1e3
echo swing_mv = $&swing_mv

if dark_settled > 1e98 or swing_mv > 2
  echo OUT was not measured or has not settled at the end of the run.
  echo out_mv = failed
else
  let out_mv = dark_settled*1e3
  echo out_mv = $&out_mv
end
.endc
