SKIPT response against detector capacitance for the datasheet

.include ../fixture.spice
.include ../../spice/skipt_core.spice
.include ../../spice/skipt_gain.spice
.include ../../spice/skipt_tia.spice

Xtia vdd 0 ibias ref in out skipt_tia
Idet in 0 dc 12.5u ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)

* Write one response for each detector capacitance
* The file name carries the capacitance in pF, which the plot script reads back.
compose picofarads values 5 7.5 10 15 20 25 30 35 40 45 50
let index = 0
while index < length(picofarads)
  let picofarad = picofarads[index]
  let farad = picofarad*1e-12
  alter cdet = $&farad
  ac dec 100 1k 100meg
  let z_dbohm = vdb(out)
  wrdata capacitance_{$&picofarad}pf.txt z_dbohm
  destroy
  let index = index + 1
end
.endc
