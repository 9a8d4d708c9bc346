wrdata format cases
* Run from this folder with ngspice -b. The networks are linear, so every figure has a closed form.

* transimpedance stand-in
ipd 0 out dc 0 ac 1 sin(0 10u 50k)
vref ref 0 dc 0.5
rf out ref 30k
cf out ref 1p

* detector stand-in for the step
istep 0 slow dc 0 pulse(0 20u 1u 10n 10n 20u 40u)
rs slow ref 30k
cs slow ref 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the photocurrent
dc ipd 0 26u 1u
wrdata dc_sweep.txt v(out) v(ref)

* record four whole periods
tran 200n 80u 0 200n
wrdata tran_sine.txt v(out)

* record the 20 uA step
tran 20n 10u 0 20n
wrdata tran_step.txt v(slow)

* write the input-referred noise
* The densities are in the plot before the integrated noise, whose number shifts with the runs ahead of it.
noise v(out) ipd dec 10 1 1meg
setplot previous
wrdata noise_rf.txt inoise_spectrum
quit
.endc
.end
