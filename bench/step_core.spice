SKIPT drawn core full-scale step

.include fixture.spice
.include ../spice/skipt_core.spice

* Rf's lower end goes straight to IN, where the gain network would take it
Xcore vdd 0 ibias ref in in out out out in skipt_core

.include step_run.spice
