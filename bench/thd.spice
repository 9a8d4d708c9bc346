SKIPT distortion

.include fixture.spice
.include ../spice/skipt_core.spice
.include ../spice/skipt_gain.spice
.include ../spice/skipt_dac.spice
.include ../spice/skipt_tia.spice

* Tight tolerances keep the simulator's own distortion far below the figure
.options reltol=1e-5 abstol=1e-14 vntol=1e-8

Xtia vdd 0 ibias ref in out skipt_tia
Idet in 0 dc 12.5u sin(12.5u 10u 50k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)

* Settle for three periods, then record four whole periods
tran 20n 140u 0 20n
wrdata thd.txt v(out)
.endc
