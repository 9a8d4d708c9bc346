SKIPT full-scale step

.include fixture.spice
.include ../spice/skipt_core.spice
.include ../spice/skipt_gain.spice
.include ../spice/skipt_dac.spice
.include ../spice/skipt_tia.spice

Xtia vdd 0 ibias ref in out skipt_tia

.include step_run.spice
