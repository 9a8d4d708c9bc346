SKIPT ambient DAC noise at full code

.include fixture.spice
.include ../spice/skipt_dac.spice

* Bias diode as the core's XM0, fed through the DAC's pin resistor as in skipt_analog
XMdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Idet in 0 dc 0 ac 1

* DAC at full code into a held reference level
* The sensed current becomes a voltage of 1 V per A, since .noise only takes a voltage output.
Vout dacsrc 0 0.5
Vsense dacin dacsrc 0
Hsense sense 0 Vsense 1
Von on_s 0 {vdd}
Ron on_s on 1k
Xdac vdd 0 ibias nb dacin on on on on on on on on on on on on on on on on on on on on skipt_dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Measure the full-scale current
op
set operating_point = $curplot
let dac_current = i(vsense)
let dac_current_ua = dac_current*1e6
echo dac_current_ua = $&dac_current_ua

* Write the output current density and the same relative to the current
* The default sparse solver is kept, because KLU gives wrong .noise results.
noise v(sense) idet dec 20 10 100k
setplot noise1
let relative_spectrum = onoise_spectrum/{$operating_point}.dac_current
wrdata dac_noise.txt onoise_spectrum relative_spectrum
.endc
