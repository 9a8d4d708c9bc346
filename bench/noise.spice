SKIPT input noise

.include fixture.spice
.include ../spice/skipt_core.spice
.include ../spice/skipt_gain.spice
.include ../spice/skipt_dac.spice
.include ../spice/skipt_tia.spice

Xtia vdd 0 ibias ref in out skipt_tia
Idet in 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Refer the output noise to the detector current, in the dark
* The default sparse solver is kept, because KLU gives wrong .noise results.
noise v(out) idet dec 20 10 100k
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
