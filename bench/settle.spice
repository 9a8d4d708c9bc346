SKIPT settling

.include fixture.spice
.include ../spice/skipt_core.spice
.include ../spice/skipt_gain.spice
.include ../spice/skipt_dac.spice
.include ../spice/skipt_tia.spice

* Tight tolerances, because the band is 0.1 % of the step
.options reltol=1e-5 abstol=1e-14 vntol=1e-8

Xtia vdd 0 ibias ref in out skipt_tia
Idet in 0 dc 0 pwl(0 0 5u 0 5.01u 20u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)

* Step from the dark to 20 uA at 5 us and hold it to the end
tran 5n 25u 0 10n
wrdata settle.txt v(out)
.endc
