* SKIPT testbench fixture

* The kit's models and the leaf blocks are not included here. signoff supplies both for the
* corner it runs, so every run goes through it (make sim BENCH=dc CORNER=tt_027C_1v80).

* Defaults, which signoff overrides
.param vdd=1.8
.param supply_start=1 supply_rise=10n

* Supply through its source resistance
* A bench that powers up from zero sets supply_start to 0 after including this file.
Vsupply supplysrc 0 dc {vdd*supply_start} pwl(0 {vdd*supply_start} {supply_rise} {vdd})
Rsupply supplysrc vdd 0.5

* Detector capacitance and shunt
.param cdet=20p
Cdet in 0 {cdet}
Rdet in 0 10meg

* Reference through its series resistance
Vref refsrc 0 0.5
Rref refsrc ref 1k

* Bias current, counted in the supply current
Ibias vdd ibias dc {5u*supply_start} pwl(0 {5u*supply_start} {supply_rise} 5u)
Rbias vdd ibias 10meg

* Sampler load, returned to the reference source ahead of its 1 kOhm
Cload out refsrc 10p
Rload out refsrc 20k
