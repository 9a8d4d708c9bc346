SKIPT closed-loop bandwidth

.include fixture.spice
.include ../spice/skipt_core.spice
.include ../spice/skipt_gain.spice
.include ../spice/skipt_dac.spice
.include ../spice/skipt_tia.spice

Xtia vdd 0 ibias ref in out skipt_tia
Idet in 0 dc 0 ac 1

.control
set num_threads=1
save v(out)

* Photocurrent levels, close together through the buffer's hand-over
compose levels values 0 1u 1.5u 2u 2.5u 3u 3.5u 4u 5u 7.5u 10u 15u 20u 25u
let lowest = 1e99
let missed = 0
let index = 0

* Find the -3 dB point at each level
while index < length(levels)
  let level = levels[index]
  alter idet dc = $&level
  ac dec 20 1k 100meg
  let gain = vdb(out)
  let passband = 1e99
  let corner_hz = 1e99
  meas ac passband find gain at=10k
  let target = passband - 3
  meas ac corner_hz when gain=$&target fall=1
  let nanoamps = level*1e9
  if passband > 1e98 or corner_hz > 1e98
    echo bw_mhz_at_{$&nanoamps}na = failed
    let missed = missed + 1
  else
    let bw = corner_hz/1e6
    echo bw_mhz_at_{$&nanoamps}na = $&bw
    if bw < lowest
      let lowest = bw
    end
  end
  destroy
  let index = index + 1
end

* Report the lowest bandwidth
if missed > 0
  echo bw_mhz = failed
else
  echo bw_mhz = $&lowest
end
.endc
