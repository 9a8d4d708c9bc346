SKIPT full-scale step for the datasheet

.include ../fixture.spice
.include ../../spice/skipt_core.spice
.include ../../spice/skipt_gain.spice
.include ../../spice/skipt_tia.spice

Xtia vdd 0 ibias ref in out skipt_tia
Idet in 0 dc 0 pwl(0 0 2u 0 2.01u 25u 10u 25u 10.01u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(refsrc)

* Step up at 2 us and back to the dark at 10 us
* The 5 ns step limit resolves the edge peaks, which last 50 to 100 ns.
tran 5n 18u 0 5n
wrdata step.txt v(out) v(refsrc)
.endc
