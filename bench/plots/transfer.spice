SKIPT transfer curve for the datasheet

.include ../fixture.spice
.include ../../spice/skipt_core.spice
.include ../../spice/skipt_gain.spice
.include ../../spice/skipt_tia.spice

Xtia vdd 0 ibias ref in out skipt_tia
Idet in 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(refsrc)

* Sweep the photocurrent over full scale
dc idet 0 25u 0.5u
wrdata transfer.txt v(out) v(refsrc)
.endc
