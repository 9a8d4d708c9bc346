SKIPT loop stability

.include fixture.spice
.include ../spice/skipt_core.spice
.include ../spice/skipt_gain.spice
.include ../spice/skipt_dac.spice

* Core with its three loops broken by injection sources
Xcore vdd 0 nb ref in xs out os fb rm skipt_core
Xgain vdd 0 rm in 0 skipt_gain
Xdac vdd 0 ibias nb in 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 skipt_dac
Idet in 0 dc 0

* Transimpedance loop, OUT to FB
Vfb fb out dc 0 ac 0
Ifb 0 out dc 0 ac 0

* Follower loop, IN to XS
Vxs xs in dc 0 ac 0
Ixs 0 in dc 0 ac 0

* Buffer loop, OUT to OS
Vos os out dc 0 ac 0
Ios 0 out dc 0 ac 0

.control
set num_threads=1

* Photocurrent levels, close together through the buffer's hand-over
compose levels values 0 1u 2u 2.5u 3u 3.5u 4u 6u 12u 25u
.endc

.include loop_margins.spice
