SKIPT model bench, closed amplifier

* Written into the run folder by model.bench, which fills in the paths and the photocurrent.
* The fixture comes ahead of the corner header, so the header's supply wins.
.include ${fixture}
.include ${header}
.include ${netlist}
.include ${gain}
.include ${dac}

* Core closed as the amplifier, with Rf's current read at FB
Xcore vdd 0 nb ref in in out out fb rm skipt_core
Xgain vdd 0 rm in 0 skipt_gain
Xdac vdd 0 ibias nb in 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 skipt_dac
Vrf fb out dc 0
Idet in 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Refer the output noise to the photocurrent, in the dark
noise v(out) idet dec 20 10 100k
setplot noise1
wrdata closed_noise.txt inoise_spectrum
destroy all
save v(out) v(in) v(refsrc) vrf#branch

* Sweep the photocurrent over full scale
* The step is 1 uA, because under signoff's HSPICE-compatible setting every point falls back to
* gmin stepping and takes most of a second.
dc idet 0 25u 1u
wrdata closed_dc.txt v(out) v(in) v(refsrc) vrf#branch
destroy all

* Take the closed-loop response at the operating photocurrent
alter idet dc = ${photocurrent}
ac dec 40 1k 100meg
let out_re = real(v(out))
let out_im = imag(v(out))
wrdata closed_ac.txt out_re out_im
.endc
