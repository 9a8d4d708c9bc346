# SKIPT behavioural model

The model describes the transimpedance loop of the extracted core with a few physical parameters, fitted at each corner to simulations of the transistors. It predicts the closed-loop bandwidth, peaking and phase margin, the static transfer with its line deviation and THD, and the input noise, and it runs long PPG records.

## Equations

The X terminal holds IN with the impedance Zx. The current out of it, ix, reaches Z through the replicas, and the buffer carries Z to OUT.

```
Zx(s) = rx (1 + s/(k wb)) / (1 + s/wb) (1 + s/(Q wf) + s^2/wf^2)
Zt(s) = 1 / (1/Rt + s Cp + s Cz/(1 + s Rz Cz))
H(s)  = h0 / (1 + s/(q w0) + s^2/w0^2)
Yd(s) = 1/Rsh + s Cd
T(s)  = Zt H / (Rf + Zx (1 + Yd Rf))
Vout/Iph = Rf T / (1 + T)
```

Zx is rx divided by the closed follower's second-order response (wf, Q). Above wb the bypass capacitors short the source resistors of the X devices, so their transconductance rises and Zx falls by the degeneration factor k. Zt is the resistance at Z with its parasitic capacitance and the Rz, Cz branch. H includes the load and Rf.

The static transfer is OUT less the reference, an offset plus a polynomial of order 7 in the photocurrent over full scale. The line deviation and the THD of a sine follow from it. The input noise density is S(f) = S0 (1 + fc/f), integrated over 10 Hz to 100 kHz.

## Parameters

The model bench writes the parameters to model_parameters.json in its run folder. A missing file, bad JSON, a missing key or a value that is not a finite number is refused with an error that names it.

| key | meaning | source |
|---|---|---|
| rf_ohm | Rf, slope of its voltage against its current | dc sweep |
| cd_f, rsh_ohm | detector capacitance and shunt | bench/fixture.spice |
| cload_f, rload_ohm | load, for the record (H already includes it) | bench/fixture.spice |
| rx_ohm, bypass_hz, degeneration, follower_hz, follower_q | Zx | opened loop |
| rt_ohm, cp_f, rz_ohm, cz_f | Zt | opened loop |
| buffer_gain, buffer_hz, buffer_q | H | opened loop |
| offset_v, static_v | static transfer, volts per power of Iph/25 uA | dc sweep |
| noise_white_a, noise_corner_hz | input noise density | .noise, dark |
| photocurrent_a | operating point of the ac runs (12.5 uA) | bench |

## Model bench

`build/venv/bin/python -m model.bench` runs under `signoff sim signoff/skipt.toml model` at each corner on the extracted core. It writes two decks from bench/model/ into the run folder and runs them one after the other:

| deck | runs |
|---|---|
| closed.spice | .noise in the dark, dc sweep 0 to 25 uA in 1 uA steps, ac of OUT at 12.5 uA |
| open.spice | ac with a unit current into IN at 12.5 uA, loop closed at DC by a 1 MH inductor from OUT to FB, FB held at AC ground by 1 F, an AC copy of Rf on OUT |

In the opened loop the X-terminal current is the injected current less the detector's and Rf's, and Rf's current is read under FB less the inductor's. Then Zt = v(z)/ix, Zx = -v(in)/ix and H = v(out)/v(z). Each part is fitted by least squares on log(model/data) over 30 kHz to 20 MHz. Above 20 MHz the follower's resonance has more excess phase than its second-order form holds, and the loop gain is below 0.1 there. The bench exits non-zero when ngspice fails or prints an error, when a table is missing or when a fit leaves an rms log error above 0.15. It takes 18 to 29 s a corner on one thread.

## Results

`signoff sim signoff/skipt.toml model --corner tt_027C_1v80,ss_n20C_1v62,ss_085C_1v62,ff_n20C_1v98,ff_085C_1v98 --samples 0 -j 2` on the extracted core. The loop testbench's pm_deg is the lowest over ten photocurrents, and its figure at 12 uA is the nearest to the model's operating point.

| figure | tt_027C_1v80 | ss_n20C_1v62 | ss_085C_1v62 | ff_n20C_1v98 | ff_085C_1v98 |
|---|---|---|---|---|---|
| model bandwidth (MHz) | 3.331 | 2.512 | 2.545 | 4.572 | 4.922 |
| transistor bandwidth at 12.5 uA (MHz) | 3.380 | 2.587 | 2.608 | 4.583 | 4.839 |
| bw_err_pct | 1.47 | 2.92 | 2.41 | 0.23 | 1.71 |
| model phase margin (deg) | 70.9 | 74.6 | 73.2 | 68.9 | 64.8 |
| loop testbench pm_deg at 12 uA, lowest (deg) | 68.6, 67.2 | 72.5, 71.9 | 70.7, 68.1 | 66.9, 65.7 | 62.5, 59.2 |
| Rf (kOhm) | 30.00 | 33.18 | 34.95 | 25.27 | 26.62 |
| rx (Ohm), degeneration, bypass (MHz) | 3283, 2.52, 1.73 | 3343, 2.79, 1.67 | 3600, 2.31, 1.39 | 2759, 2.67, 2.16 | 3141, 2.21, 1.80 |
| follower (MHz), Q | 21.1, 0.92 | 22.2, 0.89 | 18.4, 0.95 | 24.7, 0.91 | 20.9, 0.90 |
| Rt (MOhm), Cp (pF) | 229, 0.213 | 315, 0.196 | 276, 0.180 | 176, 0.240 | 150, 0.248 |
| Rz (kOhm), Cz (pF) | 10.8, 1.35 | 11.1, 1.55 | 11.8, 1.56 | 9.64, 1.15 | 10.7, 1.14 |
| buffer gain, frequency (MHz), q | 0.955, 89.0, 0.33 | 0.952, 93.9, 0.29 | 0.949, 76.2, 0.33 | 0.961, 100.5, 0.35 | 0.952, 78.6, 0.37 |
| offset (mV) | -1.21 | -2.05 | -0.28 | -2.01 | -0.89 |
| line deviation (% FS) | 0.0005 | 0.0066 | 0.097 | 0.0004 | 0.0009 |
| static THD, 2.5 to 22.5 uA (dBc) | -113 | -105 | -95 | -110 | -109 |
| white noise (pA/rtHz), flicker corner (kHz) | 2.59, 14.5 | 2.45, 15.5 | 2.48, 12.2 | 2.73, 16.8 | 2.85, 13.8 |
| model noise, transistors' (nA rms) | 1.25, 1.24 | 1.21, 1.20 | 1.14, 1.13 | 1.38, 1.37 | 1.36, 1.35 |

The model's margin reads 2 to 3 deg above the loop testbench at the same photocurrent. The static THD leaves out everything that depends on frequency, so it reads far below the thd testbench's figure at 50 kHz (-77.4 dBc at ss_085C_1v62).

## Fit attempts

Each form was fitted to the same five-corner runs. The error is the model's bandwidth against the transistors'.

| form of Zx and Zt, band | tt | ss_n20C | ss_085C | ff_n20C | ff_085C |
|---|---|---|---|---|---|
| Zx from rx, one follower pole and the X-node capacitance, 10 kHz to 30 MHz | +25 % | +32 % | +28 % | +20 % | +9 % |
| with the bypass shelf and two follower poles, 10 kHz to 30 MHz | -8.2 % | -6.6 % | -9.0 % | -7.1 % | -8.9 % |
| the same with the X-node capacitance also in Zt, 10 kHz to 30 MHz | -8.3 % | -6.7 % | -9.0 % | -7.1 % | -9.2 % |
| the same, 30 kHz to 10 MHz | -1.8 % | -2.9 % | -3.4 % | -0.2 % | +1.0 % |
| bypass shelf and second-order follower, 30 kHz to 20 MHz (used) | -1.5 % | -2.9 % | -2.4 % | -0.2 % | +1.7 % |

The Zx of the first form had no shelf, but the simulated Zx falls from rx to about rx/2.5 between 0.3 and 5 MHz, which is the bypass of the X devices' source resistors. In the third form the fit drove the X-node capacitance to a fraction of a femtofarad and merged the two follower poles, so the second-order follower with its Q replaced them. Before the AC copy of Rf was placed on OUT, the measured parts themselves, recombined without a fit, gave 1.6 to 2.7 % too much bandwidth, and the used form missed ff_085C_1v98 by +5.2 %. With it they agree within 0.4 %.

## PPG record

`make ppg` runs the model bench at the five corners and then `python -m model.ppg` on each parameter file. The figures below are those at tt_027C_1v80, and the datasheet tables every corner. The record is 60 s at 100 samples a second. The ambient light steps every 10 s through 10, 90, 30, 70, 10 and 50 % of full scale, and a 1.2 Hz pulse of 2.5 uA peak to peak with a second harmonic rides on it. The record passes through the static transfer with the model's noise, generated with seed 1. Below 50 Hz the white and flicker density is shaped in the frequency domain. The sampler has no anti-alias filter, so the noise from 50 Hz up through the closed loop's roll-off (3.33 MHz at -3 dB) folds into the record as white noise.

| figure | tt_027C_1v80 |
|---|---|
| input noise below 50 Hz, folded from above (nA rms) | 0.91, 5.82 |
| noise at the sampler (uV rms) | 176.5 |
| distortion against the best line (uV rms) | 0.74 |
| dynamic range, full-scale sine against the noise (dB) | 63.5 |
| SNDR of the pulse (dB) | 43.2 |

Settling is left out, because it takes microseconds against the 10 ms sample period. So are the photocurrent's shot noise, the reference's noise, the converter's quantization and any rise of the input noise density above 100 kHz.
