SKIPT closed-loop response for the datasheet

.include ../fixture.spice
.include ../../spice/skipt_core.spice
.include ../../spice/skipt_gain.spice
.include ../../spice/skipt_tia.spice

Xtia vdd 0 ibias ref in out skipt_tia
Idet in 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)

* Take the response in the dark
ac dec 40 1k 100meg
let z_dbohm = vdb(out)
wrdata response_dark.txt z_dbohm
destroy

* Take it again at mid-scale
alter idet dc = 12.5u
ac dec 40 1k 100meg
let z_dbohm = vdb(out)
wrdata response_mid.txt z_dbohm
.endc
