SKIPT model bench, transimpedance loop opened at FB

* Written into the run folder by model.bench, which fills in the paths and the photocurrent.
.include ${fixture}
.include ${header}
.include ${netlist}
.include ${gain}
.include ${dac}

* Loop closed at DC through a large inductor and FB held at AC ground
* The inductor and the capacitor resonate far below the sweep, and the bench subtracts the
* inductor's own current from the one measured under FB.
Xcore vdd 0 nb ref in in out out fb rm skipt_core
Xgain vdd 0 rm in 0 skipt_gain
Xdac vdd 0 ibias nb in 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 skipt_dac
Lbreak out fb ${inductance}
Cground fb ground ${capacitance}
Vground ground 0 dc 0
Idet in 0 dc ${photocurrent}

* Copy of Rf's load on OUT, for AC only
* In the closed amplifier OUT also drives Rf into the low impedance at IN, which here goes to FB.
Rcopy out copy ${rf}
Ccopy copy refsrc ${capacitance}
Iinject 0 in dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(out) v(fb) v(xcore.z) vground#branch

* Sweep with a unit current into IN
ac dec 40 1k 100meg
let in_re = real(v(in))
let in_im = imag(v(in))
let z_re = real(v(xcore.z))
let z_im = imag(v(xcore.z))
let out_re = real(v(out))
let out_im = imag(v(out))
let fb_re = real(v(fb))
let fb_im = imag(v(fb))
let ground_re = real(vground#branch)
let ground_im = imag(vground#branch)
wrdata open_ac.txt in_re in_im z_re z_im out_re out_im fb_re fb_im ground_re ground_im
.endc
