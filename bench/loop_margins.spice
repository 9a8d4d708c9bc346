* SKIPT loop margins by Tian's method

* Included by each loop testbench after its own control block has composed the vector
* levels, the photocurrents at which every loop is broken in turn.
.control
save v(out) v(fb) v(in) v(xs) v(os) vfb#branch vxs#branch vos#branch

let worst_fb = 1e99
let worst_xs = 1e99
let worst_os = 1e99
let missed = 0
let level_index = 0

while level_index < length(levels)
  let level = levels[level_index]
  let nanoamps = level*1e9
  alter idet dc = $&level

  * Break each loop in turn
  let loop_index = 0
  while loop_index < 3

    * Inject voltage, then current, at one break
    * Each source returns to zero afterwards, so the other loops stay closed.
    if loop_index = 0
      set figure = pm_deg
      alter vfb acmag = 1
      ac dec 20 1k 1g
      let voltage_ratio = -v(out)/v(fb)
      set voltage_plot = $curplot
      alter vfb acmag = 0
      alter ifb acmag = 1
      ac dec 20 1k 1g
      let forward = -vfb#branch
      alter ifb acmag = 0
    end
    if loop_index = 1
      set figure = pm_x_deg
      alter vxs acmag = 1
      ac dec 20 1k 1g
      let voltage_ratio = -v(in)/v(xs)
      set voltage_plot = $curplot
      alter vxs acmag = 0
      alter ixs acmag = 1
      ac dec 20 1k 1g
      let forward = -vxs#branch
      alter ixs acmag = 0
    end
    if loop_index = 2
      set figure = pm_o_deg
      alter vos acmag = 1
      ac dec 20 1k 1g
      let voltage_ratio = -v(out)/v(os)
      set voltage_plot = $curplot
      alter vos acmag = 0
      alter ios acmag = 1
      ac dec 20 1k 1g
      let forward = -vos#branch
      alter ios acmag = 0
    end

    * Combine both injections into the loop gain (Tian's formula)
    * It is written without dividing by the forward current, which is near zero at a gate.
    let tv = {$voltage_plot}.voltage_ratio
    let loop_gain = (tv - forward*(1 + tv))/(1 + forward*(1 + tv))
    let magnitude = db(loop_gain)
    let phase = cph(loop_gain)*180/pi

    * Take the lowest margin over every unity-gain crossing
    * The margin is the distance of the phase from -180 degrees, wrapped, because a loop
    * measured with the outer loops closed can start at any phase.
    let margin = 1e99
    let crossover = 0
    let point = 0
    while point < length(magnitude) - 1
      let here = magnitude[point]
      let next = magnitude[point + 1]
      if (here >= 0 and next < 0) or (here < 0 and next >= 0)
        let share = here/(here - next)
        let angle = phase[point] + share*(phase[point + 1] - phase[point])
        let wrapped = angle - 360*floor((angle + 180)/360)
        let candidate = 180 - abs(wrapped)
        if candidate < margin
          let margin = candidate
          let crossover = frequency[point]*(frequency[point + 1]/frequency[point])^share/1e6
        end
      end
      let point = point + 1
    end

    * Refuse a loop that never crosses unity, or is still above it at the top of the sweep
    let last = magnitude[length(magnitude) - 1]
    if margin > 1e98 or last >= 0
      echo {$figure}_at_{$&nanoamps}na = failed
      echo The loop gain of $figure at $&nanoamps nA has no crossover below 1 GHz.
      let missed = missed + 1
    else
      echo {$figure}_at_{$&nanoamps}na = $&margin
      echo {$figure}_fc_mhz_at_{$&nanoamps}na = $&crossover
      if loop_index = 0 and margin < worst_fb
        let worst_fb = margin
      end
      if loop_index = 1 and margin < worst_xs
        let worst_xs = margin
      end
      if loop_index = 2 and margin < worst_os
        let worst_os = margin
      end
    end
    destroy all
    let loop_index = loop_index + 1
  end
  let level_index = level_index + 1
end

* Report each loop's lowest margin
if missed > 0
  echo pm_deg = failed
  echo pm_x_deg = failed
  echo pm_o_deg = failed
else
  echo pm_deg = $&worst_fb
  echo pm_x_deg = $&worst_xs
  echo pm_o_deg = $&worst_os
end
.endc
