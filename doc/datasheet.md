# SKIPT photocurrent front end

SKIPT turns the photocurrent of a wrist PPG or SpO2 photodiode into a voltage for the next stage's sampler. It is a transimpedance amplifier built on a class-AB current-feedback op amp in SKY130. The photodiode drives the low-impedance X terminal, so its capacitance hardly enters the loop, and one 30 kOhm res_high_po resistor sets the gain. You get 0.75 V of output above a 0.5 V reference for 25 uA of photocurrent, from one 1.62 to 1.98 V supply at about 200 uA.

![Drawn core](skipt_core_layout.png)

## Pins

| pin | direction | use |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| IBIAS | input | 5 uA into the pin, which sits 0.65 V above the core's bias diode (1.24 V at tt_027C_1v80) |
| REF | input | Y terminal, 0.5 V through 1 kOhm |
| IN | input | X terminal, detector cathode |
| XS | input | follower sense, tie to IN at the detector |
| OUT | output | 0.5 to 1.25 V at 30 kOhm, drives the sampler |
| OS | input | buffer sense, tie to OUT |
| FB | input | top of the feedback resistor, tie to OUT |

spice/skipt_tia.spice makes the three ties, so a design that uses SKIPT as a two-pin transimpedance amplifier instantiates skipt_tia.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply | 1.62 | 1.80 | 1.98 | V |
| temperature | -20 | 27 | 85 | C |
| photocurrent | 0 | | 25 | uA |
| detector capacitance | 15 | 20 | 50 | pF |
| detector shunt resistance | | 10 | | MOhm |
| reference | | 0.5 through 1 kOhm | | V |
| bias current | | 5 | | uA |
| load | | 10 pF and 20 kOhm to the reference source, ahead of the 1 kOhm to REF | | |

Return the load to the reference source itself, not to the REF pin. A load on the REF pin shares the 1 kOhm with Y, so OUT feeds back into Y and the bandwidth falls below the specification's 2 MHz.

Every figure below was made with the detector of 20 pF and 10 MOhm, the reference, the bias and the load of the table (bench/fixture.spice), unless it says otherwise.

## Detector capacitance

The follower loop closes through the detector, so the detector capacitance sets its margin, and it sets the transimpedance loop's too. The loop testbench was run with the detector from 10 to 50 pF at the five corners (`make plots`, margins plot, which runs `signoff sim signoff/plots/skipt_plots.toml loop --samples 0 --at cdet=10p,...,50p` on the extracted core).

| detector | every loop at least 55 deg | every loop at least 45 deg |
|---|---|---|
| tt_027C_1v80 | 17.5 to 40 pF | 15 to 50 pF |
| ss_n20C_1v62 | 15 to 50 pF | 12.5 to 50 pF |
| ss_085C_1v62 | 17.5 to 40 pF | 12.5 to 50 pF |
| ff_n20C_1v98 | 17.5 to 30 pF | 15 to 50 pF |
| ff_085C_1v98 | 20 to 25 pF | 15 to 50 pF |

The ranges are those of the sampled values, so a boundary lies between the value given and the next one out. Below 15 pF the follower loop loses its margin fast (23 to 31 deg at 10 pF), and the response peaks near 19 MHz (9.2 dB at 7.5 pF at tt, capacitance plot). Above 25 pF the transimpedance loop falls under 55 deg at ff_085C_1v98, down to 45.1 deg at 50 pF. The specification's margins hold over every corner only from 20 to 25 pF, so a detector of 15 to 50 pF works with at least 45 deg, and one near 20 pF keeps the full margin.

## Performance

Unless a row says otherwise, the figures come from the netlist extracted from the drawn core (wiring capacitance only), simulated by `signoff run signoff/skipt.toml` at the five corners of the specification. The corners are tt_027C_1v80, ss_n20C_1v62 and ss_085C_1v62 (slow transistors with high passives), and ff_n20C_1v98 and ff_085C_1v98 (fast with low passives). Min and max are over the corners where the row is judged, and typ is tt_027C_1v80.

| parameter (row) | limit | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth, lowest over 0 to 25 uA (bw) | at least 2 | 2.46 | 3.37 | 4.81 | MHz | extracted |
| transimpedance loop phase margin (pm) | at least 55 | 59.2 | 67.2 | 71.9 | deg | extracted |
| follower loop phase margin (pm_follower) | at least 55 | 55.3 | 64.0 | 70.3 | deg | extracted |
| buffer loop phase margin (pm_buffer) | at least 55 | 69.7 | 71.5 | 71.9 | deg | extracted |
| THD, 50 kHz sine from 2.5 to 22.5 uA (thd) | at most -50 | -86.5 | -82.6 | -77.4 | dBc | extracted |
| deviation from the best-fit line over 0 to 25 uA (inl) | at most 0.5 | 0.0004 | 0.0005 | 0.098 | % of 0.75 V | extracted |
| input noise, 10 Hz to 100 kHz, dark (noise) | at most 1.5 | 1.13 | 1.24 | 1.24 | nA rms | extracted, tt and slow corners |
| output offset in the dark, mean less and plus 3 sigma of 30 samples (offset) | at most 25 | -7.9 | | 6.2 | mV | extracted, tt |
| supply current in the dark (idd) | at most 200 | | 197.7 | | uA | extracted, tt |
| full-scale step (step_tt) | 0.735 to 0.765 | | 0.750 | | V | extracted, tt |
| full-scale step against the corner's own Rf (gain) | -2 to 2 | -0.126 | -0.023 | -0.021 | % | extracted |
| dark output less reference (dark) | -25 to 25 | -2.05 | -1.21 | -0.29 | mV | extracted |
| least incremental transimpedance (monotonic) | at least 0 | 25.3 | 30.0 | 34.1 | kOhm | extracted |
| start-up error after a supply ramp (startup) | at most 25 | 0.29 | 1.21 | 2.05 | mV | extracted |
| model bandwidth against the transistors' at 12.5 uA (model_bw) | at most 10 | 0.23 | 1.47 | 2.92 | % | model against extracted |
| settling to 0.1 % after 0 to 20 uA (settle, stretch) | at most 5 | 0.44 | 0.59 | 0.75 | us | extracted |
| overshoot, 0 to 25 uA edge (overshoot_rise) | at most 20 | 1.4 | 2.3 | 3.4 | % of the step | extracted |
| overshoot, 25 to 0 uA edge (overshoot_fall, missed) | at most 20 | 14.6 | 19.4 | 24.5 | % of the step | extracted |
| lowest VSD of the PMOS X device and replica (x_pmos_headroom) | at least 100 | 104.9 | 124.1 | 126.9 | mV | extracted |
| THD stretch goal (thd_60, stretch) | at most -60 | -86.5 | -82.6 | -77.4 | dBc | extracted |
| supply current, mean plus 3 sigma of 30 samples (idd_mismatch, missed) | at most 200 | | 216.5 | | uA | extracted, tt |
| transimpedance margin in each of 30 samples (pm_mismatch) | at least 55 | 55.3 | 63.5 | | deg | extracted, worst sample at ff_085C_1v98 and at tt |
| follower margin in each of 30 samples (pm_follower_mismatch, missed) | at least 55 | 49.8 | 58.5 | | deg | extracted, worst sample at ff_085C_1v98 and at tt |
| buffer margin in each of 30 samples (pm_buffer_mismatch) | at least 55 | 64.0 | 68.6 | | deg | extracted, worst sample at ss_n20C_1v62 and at tt |

The step and the full-scale output follow the feedback resistor's own value, which the kit's resistor corners spread from 25.3 kOhm (ff_n20C_1v98) to 34.9 kOhm (ss_085C_1v62). The fall overshoot misses the project's own 20 % at the fast corners, because the buffer cannot sink enough to hold Z in its input range there (see the design notes).

In the mismatch rows, typ is the worst of the 30 samples at tt. The follower margin falls to 49.8 deg in the worst sample at ff_085C_1v98, and the supply current reads 216.5 uA at mean plus 3 sigma (mean 197.6 uA, sigma 6.3 uA) at tt. Both are open items of the project.

## Error budget

The budget adds the worst case of each error at its worst corner, in percent of the 0.75 V full scale. Offset and noise are taken at three sigma.

| error | figure | run | source | % of full scale |
|---|---|---|---|---|
| offset, systematic | -2.05 mV in the dark at ss_n20C_1v62 | `signoff run signoff/skipt.toml` (dark row) | extracted | 0.27 |
| offset, mismatch | 3 sigma of 8.95 mV about a mean of -0.95 mV over 200 fixed-seed samples at tt (30 samples in CI give 3 sigma of 7.0 mV) | `make offset200` | extracted | 1.19 |
| gain against the corner's own Rf | -0.126 % of the reading at ss_085C_1v62 | `signoff run signoff/skipt.toml` (gain row) | extracted | 0.13 |
| nonlinearity | 0.098 % of full scale at ss_085C_1v62 | `signoff run signoff/skipt.toml` (inl row) | extracted | 0.10 |
| noise at the sampler | 196.5 uV rms at ff_085C_1v98, 100 samples a second, everything up to the closed-loop roll-off folded in | `make ppg` | model | 0.08 |
| ambient headroom | at 25 uA OUT reaches 1.373 V at ss_085C_1v62 (Rf 34.95 kOhm), 0.25 V below the lowest supply, and the line deviation is judged up to 25 uA there | `signoff run signoff/skipt.toml` (dc and step) | extracted | 0 |
| total with a one-point gain calibration | | | | 1.77 |
| feedback resistor's own spread | 25.27 to 34.95 kOhm over the corners, -15.8 to +16.5 % of 30 kOhm | `signoff run signoff/skipt.toml` (step and dc) | extracted | 16.5 |
| total untrimmed | | | | 18.3 |

The feedback resistor's absolute value dominates the untrimmed error. It is common to every channel that shares the die, so a ratio of red to infrared (SpO2) or of pulse to ambient (perfusion index) does not see it, and a one-point calibration against a known current removes it for absolute readings. The offset is the next term, and sampling the dark output (LED off) removes it in the same way.

## Long PPG records

`make ppg` fits the model at each corner on the extracted core and then runs a 60 s record at 100 samples a second through it. The photocurrent is ambient light in six steps between 10 % and 90 % of full scale with a 1.2 Hz pulse of 2.5 uA on top (a second harmonic gives it its notch), so the brightest step with the pulse reaches 25 uA. The record passes through the model's static transfer and its noise. The noise below 50 Hz has the fitted white and flicker density, and everything above 50 Hz up to the closed-loop roll-off folds into the record as white noise, because the sampler has no anti-alias filter. Settling, the photocurrent's shot noise, the reference's noise and the converter's quantization are left out. Dynamic range is the full-scale sine against the noise at the sampler, and SNDR is the pulse against everything in the record that is not the ambient and the pulse.

| corner | closed-loop bandwidth (MHz) | noise at the sampler (uV rms) | distortion (uV rms) | dynamic range (dB) | SNDR of the pulse (dB) |
|---|---|---|---|---|---|
| tt_027C_1v80 | 3.33 | 176.5 | 0.7 | 63.5 | 43.2 |
| ss_n20C_1v62 | 2.51 | 166.3 | 10.7 | 64.1 | 44.5 |
| ss_085C_1v62 | 2.55 | 173.8 | 150.8 | 63.7 | 42.0 |
| ff_n20C_1v98 | 4.57 | 182.4 | 0.5 | 63.3 | 41.4 |
| ff_085C_1v98 | 4.92 | 196.5 | 0.6 | 62.6 | 41.2 |

The noise at the sampler is almost all folded wideband noise (5.8 nA rms at tt against 0.9 nA below 50 Hz), so an anti-alias filter ahead of the sampler, or averaging of oversampled readings, buys back most of it. Each record meets its own corner's full scale, so the pulse reads larger where Rf is high. The model itself agrees with the transistors' bandwidth within 0.23 to 2.92 % at the five corners (model_bw row), and its phase margin reads 64.8 to 74.6 deg against the loop testbench's 62.5 to 72.5 deg at 12 uA. The model, its parameters and the fit are described in model/README.md.

## Curves

Each plot is made by its script in plots/ from a simulation of the extracted core (`make plots`, which runs `signoff sim signoff/plots/skipt_plots.toml BENCH --samples 0` for each).

| curve | image | main figures |
|---|---|---|
| transfer and its deviation from the best-fit line | ![transfer](plots/transfer.png) | slope 29.99 kOhm at tt, 25.27 to 34.94 kOhm over the corners, deviation at most 0.096 % of 0.75 V (ss_085C_1v62, 0.5 uA steps) |
| closed-loop response at the five corners | ![response](plots/response.png) | -3 dB at 3.38 MHz at tt and 12.5 uA, 2.59 to 4.84 MHz over the corners, peaking at most 0.55 dB |
| loop margins against detector capacitance | ![margins](plots/margins.png) | see Detector capacitance above |
| bandwidth and peaking against detector capacitance | ![capacitance](plots/capacitance.png) | 3.38 MHz at 20 pF at tt, peaking 1.54 dB at 50 pF at tt and 2.17 dB at ff_085C_1v98 |
| input noise density | ![noise](plots/noise.png) | 4.47 pA per root hertz at 10 kHz at tt, 81.6 at 10 Hz |
| output spectrum, 50 kHz sine from 2.5 to 22.5 uA | ![spectrum](plots/spectrum.png) | -82.6 dBc at tt, -77.4 dBc at ss_085C_1v62 |
| full-scale step at tt and the extremes | ![step](plots/step.png) | 0.750 V at tt, rise 80 ns and fall 128 ns (10 to 90 %), settling 0.44 to 0.80 us |
