SKIPT dc transfer in the 300 kOhm gain

.include fixture.spice
.include ../spice/skipt_core.spice
.include ../spice/skipt_gain.spice
.include ../spice/skipt_dac.spice

* Tight tolerances, because the X current is read as the small difference of larger ones
* A shunt of 1 TOhm at every node gives the off DAC's inner nodes, which sit between off
* devices, a path to ground at these tolerances.
.options reltol=1e-6 abstol=1e-14 vntol=1e-9 rshunt=1e12

* Power up from zero for the dark check
.param supply_start=0 supply_rise=10u

* Core and gain network connected as skipt_analog connects them, with Rf's current read at FB
Xcore vdd 0 nb ref in in out out fb rm skipt_core
Xgain vdd 0 rm in gain skipt_gain
Xdac vdd 0 ibias nb in 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 skipt_dac
Vfb out fb dc 0
Idet in 0 dc 0

* GAIN high, following the supply through the output resistance of a logic gate
Vgain gaindrive 0 dc {vdd*supply_start} pwl(0 {vdd*supply_start} {supply_rise} {vdd})
Rgain gaindrive gain 1k

* Copies of Rf and Rf_b at the G1 full-scale current, with the far end at the reference
Xrfcopy rfcopy rfmiddle 0 skipt_rf
Xgaincopy vdd 0 rfmiddle refsrc gain skipt_gain
Irfcopy 0 rfcopy 2.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(refsrc) v(supplysrc) v(gaindrive) v(in) v(xcore.z) v(rfcopy) vfb#branch @rdet[i]

* Settle in the dark after power-up
tran 20n 40u 0 200n
let dark = v(out) - v(refsrc)
let dark_settled = 1e99
meas tran dark_settled avg dark from=35u to=40u
set dark_plot = $curplot

* Sweep the photocurrent past OUT = 1.40 V at the full supply and bias
alterparam supply_start = 1
reset
dc idet 0 3.6u 0.05u
wrdata dc_g1.txt v(out) v(refsrc)

* Hold the sweep's dark point to the power-up transient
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

* Compare the step to full scale with the copies' own 300 kOhm
let photocurrent = "i-sweep"
let top_index = 0
while photocurrent[top_index] < 2.5u - 1n
  let top_index = top_index + 1
end
let step_v = v(out)[top_index] - v(out)[0]
let resistor_v = v(rfcopy)[0] - v(refsrc)[0]
let r_g1_kohm = resistor_v/2.5u/1e3
let gain_err_pct = 100*(step_v/resistor_v - 1)
echo r_g1_kohm = $&r_g1_kohm
echo gain_err_pct = $&gain_err_pct

* Take the Z node's incremental transresistance from the X current
* The X stage supplies whatever of the photocurrent and the detector shunt's current Rf does not.
let x_current = photocurrent + @rdet[i] - vfb#branch
let z = v(xcore.z)
let zt_min = 1e99
let reached = 0
let point = 0
while point < length(z) - 1
  let out_middle = (v(out)[point] + v(out)[point + 1])/2
  if out_middle <= 1.40
    let transresistance = (z[point + 1] - z[point])/(x_current[point + 1] - x_current[point])
    if transresistance < zt_min
      let zt_min = transresistance
    end
  else
    let reached = 1
  end
  let point = point + 1
end

* Refuse a sweep that stops short of 1.40 V
if zt_min > 1e98 or reached = 0
  echo The sweep did not reach OUT = 1.40 V.
  echo zt_min_mohm = failed
else
  let zt_min_mohm = zt_min/1e6
  echo zt_min_mohm = $&zt_min_mohm
end
.endc
