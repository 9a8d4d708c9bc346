SKIPT start-up

.include fixture.spice
.include ../spice/skipt_core.spice
.include ../spice/skipt_gain.spice
.include ../spice/skipt_dac.spice
.include ../spice/skipt_tia.spice
.include control.spice

* Ramp supply and bias from zero
.param supply_start=0 supply_rise=20u

Xafe vdd 0 ibias ref in out gain dacen t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
+ skipt_analog
Idet in 0 dc 0

* Host holds RSTN low through the ramp and releases it at 30 us, with CSN high from the supply
* The flip-flops power up at random on silicon, so the logic is only defined once RSTN has been low
* with the supply in range. In ngspice its outputs start at 0 V.
Vrstn rstn_source 0 pwl(0 0 30u 0 30.002u {vdd})
Rrstn rstn_source rstn 200
Vcsn csn_source 0 dc 0 pwl(0 0 {supply_rise} {vdd})
Rcsn csn_source csn 200
Vsclk sclk 0 0
Vsdi sdi 0 0

.control
set num_threads=1
save v(out) v(refsrc) v(vdd) v(dacen) v(gain)
tran 20n 50u 0 200n

* Check that the supply really started from zero
let supply_first = v(vdd)[0]
if supply_first > 0.01
  echo Error: the supply starts at $&supply_first V, not from zero
end

* Take the distance of OUT from the reference at the end
let error = v(out) - v(refsrc)
let error_end = 1e99
meas tran error_end avg error from=49u to=50u

* Check that the window does not ring
let top = 1e99
let bottom = -1e99
meas tran top max v(out) from=49u to=50u
meas tran bottom min v(out) from=49u to=50u
let swing_mv = (top - bottom)*1e3
echo swing_mv = $&swing_mv

if error_end > 1e98 or swing_mv > 2
  echo OUT was not measured or has not settled at the end of the run.
  echo err_mv = failed
else
  let err_mv = abs(error_end)*1e3
  echo err_mv = $&err_mv
end
.endc
