SKIPT dc transfer

.include fixture.spice
.include ../spice/skipt_core.spice
.include ../spice/skipt_gain.spice
.include ../spice/skipt_dac.spice
.include ../spice/skipt_tia.spice

* Power up from zero for the dark check
.param supply_start=0 supply_rise=10u

Xtia vdd 0 ibias ref in out skipt_tia
Idet in 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(refsrc) v(supplysrc)

* Settle in the dark after power-up
tran 20n 40u 0 200n
let dark = v(out) - v(refsrc)
let dark_settled = 1e99
meas tran dark_settled avg dark from=35u to=40u
set dark_plot = $curplot

* Sweep the photocurrent past full scale at the full supply and bias
let supply_final = v(supplysrc)[length(v(supplysrc)) - 1]
alter vsupply dc = $&supply_final
alter ibias dc = 5u
dc idet 0 26u 0.2u
wrdata dc.txt v(out) v(refsrc)

* Hold the sweep's dark point to the power-up transient
* A sweep that starts from a false operating point would otherwise pass unseen.
let dark_settled = {$dark_plot}.dark_settled
if dark_settled > 1e98
  echo Error: the power-up transient gave no dark output
else
  let dark_tran_mv = dark_settled*1e3
  let dark_sweep_mv = (v(out)[0] - v(refsrc)[0])*1e3
  echo dark_tran_mv = $&dark_tran_mv
  echo dark_sweep_mv = $&dark_sweep_mv
  let disagreement = abs(dark_sweep_mv - dark_tran_mv)
  if disagreement > 1
    echo Error: the sweep starts $&disagreement mV away from the powered-up dark output
  end
end
.endc
