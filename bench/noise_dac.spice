SKIPT input noise with the DAC at full code

.include fixture.spice
.include ../spice/skipt_core.spice
.include ../spice/skipt_gain.spice
.include ../spice/skipt_dac.spice
.include ../spice/skipt_tia.spice

* DAC enabled at code 255 through the output resistance of a logic gate, first gain
Xafe vdd 0 ibias ref in out 0 full full full full full full full full full full full full full full full full
+ full full full full skipt_analog
Vfull fullsource 0 {vdd}
Rfull fullsource full 1k

* Ambient at the DAC's full scale, so that OUT stays near the reference
Idet in 0 dc 25.5u ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Check that the DAC takes the ambient, so the noise is that of a working amplifier
op
let cancelled_mv = (v(out) - v(refsrc))*1e3
echo cancelled_mv = $&cancelled_mv
if abs(cancelled_mv) > 50
  echo Error: OUT sits $&cancelled_mv mV from the reference, so the DAC did not take the ambient
end

* Refer the output noise to the detector current
* The default sparse solver is kept, because KLU gives wrong .noise results.
noise v(out) idet dec 20 10 100k
setplot noise1
wrdata noise_dac.txt inoise_spectrum
.endc
