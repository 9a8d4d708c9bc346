SKIPT ambient DAC transfer

.include fixture.spice
.include ../spice/skipt_dac.spice

* Bias diode as the core's XM0, fed through the DAC's pin resistor as in skipt_analog
XMdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Idet in 0 dc 0
Vpin ibias pin 0

* DAC into a held reference level, on its own supply branch
Vout dacsrc 0 dc 0.5 ac 0
Vdacsupply vdd vdac 0
Xdac vdac 0 pin nb dacsrc en t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 skipt_dac

* Control lines through the output resistance of a logic cell
* Each line follows its bit of the code. The code is codeset plus one step a microsecond, so a
* transient of 256 us holds each code long enough to settle. Cold operating points would need
* gmin stepping at every code, and in the simulator's HSPICE mode a DC sweep restarts every
* point cold as well.
Vcode codeset 0 0
Bstair code 0 V = v(codeset) + floor(time/1e-6)
Ven en_s 0 0
Ren en_s en 1k
Bt0 t0_s 0 V = v(supplysrc)*(floor(v(code)/16 + 0.01) > 0 ? 1 : 0)
Rt0 t0_s t0 1k
Bt1 t1_s 0 V = v(supplysrc)*(floor(v(code)/16 + 0.01) > 1 ? 1 : 0)
Rt1 t1_s t1 1k
Bt2 t2_s 0 V = v(supplysrc)*(floor(v(code)/16 + 0.01) > 2 ? 1 : 0)
Rt2 t2_s t2 1k
Bt3 t3_s 0 V = v(supplysrc)*(floor(v(code)/16 + 0.01) > 3 ? 1 : 0)
Rt3 t3_s t3 1k
Bt4 t4_s 0 V = v(supplysrc)*(floor(v(code)/16 + 0.01) > 4 ? 1 : 0)
Rt4 t4_s t4 1k
Bt5 t5_s 0 V = v(supplysrc)*(floor(v(code)/16 + 0.01) > 5 ? 1 : 0)
Rt5 t5_s t5 1k
Bt6 t6_s 0 V = v(supplysrc)*(floor(v(code)/16 + 0.01) > 6 ? 1 : 0)
Rt6 t6_s t6 1k
Bt7 t7_s 0 V = v(supplysrc)*(floor(v(code)/16 + 0.01) > 7 ? 1 : 0)
Rt7 t7_s t7 1k
Bt8 t8_s 0 V = v(supplysrc)*(floor(v(code)/16 + 0.01) > 8 ? 1 : 0)
Rt8 t8_s t8 1k
Bt9 t9_s 0 V = v(supplysrc)*(floor(v(code)/16 + 0.01) > 9 ? 1 : 0)
Rt9 t9_s t9 1k
Bt10 t10_s 0 V = v(supplysrc)*(floor(v(code)/16 + 0.01) > 10 ? 1 : 0)
Rt10 t10_s t10 1k
Bt11 t11_s 0 V = v(supplysrc)*(floor(v(code)/16 + 0.01) > 11 ? 1 : 0)
Rt11 t11_s t11 1k
Bt12 t12_s 0 V = v(supplysrc)*(floor(v(code)/16 + 0.01) > 12 ? 1 : 0)
Rt12 t12_s t12 1k
Bt13 t13_s 0 V = v(supplysrc)*(floor(v(code)/16 + 0.01) > 13 ? 1 : 0)
Rt13 t13_s t13 1k
Bt14 t14_s 0 V = v(supplysrc)*(floor(v(code)/16 + 0.01) > 14 ? 1 : 0)
Rt14 t14_s t14 1k
Bb0 b0_s 0 V = v(supplysrc)*(floor(v(code)/1 + 0.01) - 2*floor(v(code)/2 + 0.01) > 0.5 ? 1 : 0)
Rb0 b0_s b0 1k
Bb1 b1_s 0 V = v(supplysrc)*(floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01) > 0.5 ? 1 : 0)
Rb1 b1_s b1 1k
Bb2 b2_s 0 V = v(supplysrc)*(floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01) > 0.5 ? 1 : 0)
Rb2 b2_s b2 1k
Bb3 b3_s 0 V = v(supplysrc)*(floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01) > 0.5 ? 1 : 0)
Rb3 b3_s b3 1k

* Gear integration, because the trapezoidal rule rings in the current of the held source
.options method=gear

.control
set num_threads=1
save vout#branch vpin#branch vdacsupply#branch v(supplysrc) v(ibias)
setplot const

* Reset state: DACEN and every line low
* Each result is copied into the constant plot and its analysis dropped.
op
set result = $curplot
setplot const
let high = {$result}.supplysrc
let leak_low = {$result}.vout#branch
let supply_off = {$result}.vdacsupply#branch
let pin_off_v = {$result}.ibias
destroy $result

* Every line high with DACEN still low
alter vcode dc = 255
op
set result = $curplot
setplot const
let leak_high = {$result}.vout#branch
let supply_off_high = {$result}.vdacsupply#branch
destroy $result

* Input capacitance with DACEN low
alter vcode dc = 0
alter vout ac = 1
ac lin 1 1meg 1meg
set result = $curplot
setplot const
let c_in_off = -imag({$result}.vout#branch)/(2*pi*1e6)
destroy $result

* Input capacitance at full code
alter ven dc = $&high
alter vcode dc = 255
ac lin 1 1meg 1meg
set result = $curplot
setplot const
let c_in_full = -imag({$result}.vout#branch)/(2*pi*1e6)
destroy $result
alter vout ac = 0

* Cold operating points at full code and at the middle transition
op
set result = $curplot
setplot const
let cold_full = {$result}.vout#branch
let pin_full_v = {$result}.ibias
destroy $result
alter vcode dc = 128
op
set result = $curplot
setplot const
let cold_middle = {$result}.vout#branch
destroy $result

* Step through the 256 codes with DACEN high, sampling each 20 ns before the next
* The DAC sources current into the held node, so its current enters Vout at the positive terminal.
alter vcode dc = 0
tran 10n 256u 0 20n
set result = $curplot
let output = vector(256)
let pin_current = vector(256)
let code = 0
while code < 256
  let sample_time = (code + 1)*1e-6 - 20e-9
  meas tran output_now find vout#branch at=$&sample_time
  meas tran pin_now find vpin#branch at=$&sample_time
  let output[code] = output_now
  let pin_current[code] = pin_now
  let code = code + 1
end
meas tran supply_zero find vdacsupply#branch at=0.98e-6
setplot const
let output = {$result}.output
let pin_current = {$result}.pin_current
let supply_zero = {$result}.supply_zero
destroy $result

* Transfer in LSB of the measured average step
let lsb_ideal = pin_current[255]/50
let average = (output[255] - output[0])/255
let steps = output[1,255] - output[0,254]
let codes = vector(256)
let fs_err_pct = 100*(output[255]/(255*lsb_ideal) - 1)
let dnl_lsb = vecmax(abs(steps/average - 1))
let inl_lsb = vecmax(abs(output - output[0] - codes*average))/average
let min_step_lsb = vecmin(steps)/average
let ibias_ua = pin_current[255]*1e6
let full_scale_ua = output[255]*1e6
let reference_ua = (supply_zero - output[0])*1e6
let check_full = abs(output[255]/cold_full - 1)
let check_middle = abs(output[128]/cold_middle - 1)
let sweep_check_pct = 100*((check_full gt check_middle)*check_full + (check_full le check_middle)*check_middle)
let leak_na = 1e9*((abs(leak_low) gt abs(leak_high))*abs(leak_low) + (abs(leak_low) le abs(leak_high))*abs(leak_high))
let idd_off_na = 1e9*((abs(supply_off) gt abs(supply_off_high))*abs(supply_off) + (abs(supply_off) le abs(supply_off_high))*abs(supply_off_high))
let c_in_off_ff = c_in_off*1e15
let c_in_full_ff = c_in_full*1e15
let c_in_ff = 1e15*((c_in_off gt c_in_full)*c_in_off + (c_in_off le c_in_full)*c_in_full)

* Report, with failed figures where the run gives no sensible value
* The stepped codes must land where the cold operating points do, or they had not settled.
echo ibias_ua = $&ibias_ua
echo pin_off_v = $&pin_off_v
echo pin_full_v = $&pin_full_v
echo full_scale_ua = $&full_scale_ua
echo reference_ua = $&reference_ua
echo sweep_check_pct = $&sweep_check_pct
echo c_in_off_ff = $&c_in_off_ff
echo c_in_full_ff = $&c_in_full_ff
if average gt 0.5*lsb_ideal and average lt 2*lsb_ideal and sweep_check_pct lt 0.01
  echo fs_err_pct = $&fs_err_pct
  echo dnl_lsb = $&dnl_lsb
  echo inl_lsb = $&inl_lsb
  echo min_step_lsb = $&min_step_lsb
else
  echo The stepped codes disagree with the cold operating points or the step is not near IBIAS/50.
  echo fs_err_pct = failed
  echo dnl_lsb = failed
  echo inl_lsb = failed
  echo min_step_lsb = failed
end
echo leak_na = $&leak_na
echo idd_off_na = $&idd_off_na
if c_in_off gt 0 and c_in_full gt 0
  echo c_in_ff = $&c_in_ff
else
  echo c_in_ff = failed
end
.endc
