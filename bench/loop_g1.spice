SKIPT loop stability in the 300 kOhm gain

.include fixture.spice
.include ../spice/skipt_core.spice
.include ../spice/skipt_gain.spice
.include ../spice/skipt_dac.spice

* Core and gain network with the three loops broken by injection sources
Xcore vdd 0 nb ref in xs out os fb rm skipt_core
Xgain vdd 0 rm in gain skipt_gain
Xdac vdd 0 ibias nb in 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 skipt_dac

* GAIN held high through the output resistance of a logic gate
Vgain gaindrive 0 {vdd}
Rgain gaindrive gain 1k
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

* Photocurrent levels to the G1 full scale, a tenth of G0's, so OUT passes the buffer's hand-over
* at the same voltages
compose levels values 0 0.1u 0.2u 0.25u 0.3u 0.35u 0.4u 0.6u 1.2u 2.5u
.endc

.include loop_margins.spice
