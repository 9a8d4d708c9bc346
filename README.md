# SKIPT

SKIPT is the photocurrent front end of a wrist-worn PPG and SpO2 receiver on SKY130. It is a transimpedance amplifier built around a class-AB current-feedback op amp (CFOA) whose X terminal holds the photodiode at a 0.5 V reference. The photocurrent (0 to 25 uA) is returned from OUT through a 30 kOhm res_high_po feedback resistor, so OUT moves from 0.5 V in the dark to 1.25 V at full scale. It runs from one 1.62 to 1.98 V supply over -20 to 85 C.

```
 REF (Y) ------->+-----------+   T    +-----------+  GP, GN  +-----------+   Z
                 | follower  |------->|  X stage  |--------->| Z mirrors |---+---> buffer ---+---> OUT
                 | N+P pairs |        | push-pull |          | cascoded  |   |       ^       |
                 +-----^-----+        +-----+-----+          +-----------+  Rz+Cz    | OS    |
                       | XS                 | X                                      +-------+
 IN (X) ---------------+--------------------+<--------- Rf 30 kOhm ------- FB <--------------+
 detector 20 pF || 10 MOhm to VSS        IBIAS -> bias -> every block
```

The follower compares X with REF and drives the node T. A deep n-well source follower carries T to the PMOS X gate (GP). The NMOS X gate (GN) is the source of a follower from a fixed gate voltage, whose current is four times a copy of the PMOS X current, so an NMOS translinear loop referred to VSS sets the product of the two X currents and the follower loop makes them equal at standby (2.1 uA each at tt). Replicas of both X devices copy the X current onto Z, where Cz with a series 8 kOhm resistor sets the transimpedance loop, and a class-AB buffer drives OUT from Z. Each X device and replica has a 20.6 kOhm source resistor, bypassed above 3 MHz, which keeps full-scale steps free of limit cycles while the follower loop keeps a lead at its crossover.

## Blocks

Each block is one SPICE subcircuit in `spice/`, with the reason for each device size beside it.

| block | file | function |
|---|---|---|
| bias | spice/skipt_bias.spice | takes 5 uA at IBIAS, makes the PMOS, tail and cascode lines and the buffer's 2.5 uA |
| follower | spice/skipt_follower.spice | P pair (74 uA) and N pair on a degenerated NMOS mirror, folded into T |
| X stage | spice/skipt_xstage.spice | T load, gate followers, class-AB copy and translinear reference, push-pull X devices with cascodes |
| Z mirrors | spice/skipt_zmirror.spice | cascoded replicas of both X devices, summed at Z |
| buffer | spice/skipt_buffer.spice | Z to OUT, complementary pairs with tail steering, class-AB output of 19 uA standby |
| core | spice/skipt_core.spice | the five blocks, Rf (six high-po segments), Rz and Cz, the LVS source of the drawn core |
| wire loads | spice/skipt_wire_loads.spice | estimated wire capacitance on T, GP, GN, Z, IN and OUT, for schematic runs only |
| TIA | spice/skipt_tia.spice | the core with XS tied to IN and OS and FB tied to OUT, and its wire loads |

| pin of skipt_core | use |
|---|---|
| VDD, VSS | 1.62 to 1.98 V |
| IBIAS | 5 uA into the pin |
| REF | Y terminal, 0.5 V through 1 kOhm |
| IN | X terminal, detector cathode |
| XS | follower sense, tied to IN |
| OUT | output, 10 pF and 20 kOhm to the reference |
| OS | buffer sense, tied to OUT |
| FB | top of Rf, tied to OUT |

Two NMOS devices in the X stage (the PMOS gate follower and its copy in the T0 reference) and the buffer's gate followers have their body tied to their source, so the drawn core must put them in isolated p-wells inside deep n-wells.

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated by `signoff run signoff/skipt.toml` as CI runs it, at the five corners of the limits file. "Worst" is the corner that comes closest to the limit. Every row that is built is met, and the model row waits for the model.

| row | limit | worst | corner | range over corners |
|---|---|---|---|---|
| closed-loop bandwidth (bw) | at least 2 MHz | 2.14 MHz | ss_n20C_1v62 | 2.14 to 4.47 MHz |
| transimpedance loop margin (pm) | at least 55 deg | 57.9 deg | ff_n20C_1v98 | 57.9 to 66.7 deg |
| follower loop margin (pm_follower) | at least 55 deg | 56.8 deg | ff_085C_1v98 | 56.8 to 77.1 deg |
| buffer loop margin (pm_buffer) | at least 55 deg | 63.4 deg | ff_n20C_1v98 | 63.4 to 67.2 deg |
| THD, 50 kHz, 2.5 to 22.5 uA (thd) | at most -50 dBc | -66.7 dBc | ss_085C_1v62 | -79.6 to -66.7 dBc |
| deviation from best-fit line (inl) | at most 0.5 % FS | 0.092 % | ss_085C_1v62 | 0.0061 to 0.092 % |
| input noise, 10 Hz to 100 kHz (noise) | at most 1.5 nA rms | 1.14 nA | ss_n20C_1v62 | 0.95 to 1.14 nA (tt and slow corners) |
| output offset, 30 fixed-seed samples (offset) | at most 25 mV | 10.9 mV | tt_027C_1v80 | mean less and plus 3 sigma -10.9 and 8.9 mV |
| supply current, dark (idd) | at most 200 uA | 190.8 uA | tt_027C_1v80 | tt only |
| full-scale step (step_tt) | 0.735 to 0.765 V | 0.747 V | tt_027C_1v80 | tt only |
| gain against the corner's own Rf (gain) | -2 to 2 % | -0.46 % | ss_n20C_1v62 | -0.46 to -0.24 % |
| dark output less reference (dark) | -25 to 25 mV | -2.88 mV | ff_n20C_1v98 | -2.88 to 0.69 mV |
| least incremental transimpedance (monotonic) | at least 0 kOhm | 25.2 kOhm | ff_n20C_1v98 | 25.2 to 34.3 kOhm |
| start-up error after a supply ramp (startup) | at most 25 mV | 2.88 mV | ff_n20C_1v98 | 0.61 to 2.88 mV |
| model against transistors (model_bw) | at most 10 % | not measured | | the model is not built yet |
| THD stretch goal (thd_60) | at most -60 dBc | -66.7 dBc | ss_085C_1v62 | stretch |
| settling to 0.1 % after 20 uA (settle) | at most 5 us | 1.94 us | ss_n20C_1v62 | stretch, 1.05 to 1.94 us |

The operating figures that the design review asked for come from `make review`, which runs the review and xnoise testbenches on the schematic at three corners.

| figure | tt_027C_1v80 | ss_n20C_1v62 | ff_n20C_1v98 |
|---|---|---|---|
| X standby, PMOS and NMOS (uA) | 2.11, 2.11 | 1.86, 1.86 | 2.19, 2.19 |
| buffer output standby, PMOS and NMOS (uA) | 19.0, 19.0 | 14.8, 14.9 | 20.3, 20.4 |
| N pair current at REF = 0.5 V (uA), its gm per device (uS) | 1.20, 14.5 | 0.27, 4.0 | 0.64, 9.3 |
| P pair current (uA), its gm per device (uS) | 73.8, 633 | 64.6, 622 | 74.5, 729 |
| follower gain to T at 2 MHz | 22.4 | 23.1 | 22.7 |
| X resistance rx (Ohm) and X pole with 20 pF (MHz), from the degenerated gm | 1660, 4.8 | 1680, 4.7 | 1610, 4.9 |
| poles of XS to T, to GP and to GN (MHz) | 36, 32, 48 | 38, 32, 57 | 43, 38, 62 |
| drain noise of one X device, nfet and pfet at 2 uA (nA rms) | 0.67, 0.32 | 0.70, 0.30 | 0.71, 0.34 |
| four X devices and replicas together (nA rms) | 1.05 | 1.08 | 1.11 |

## Using it

The project needs the `signoff` command, which is installed on the build machines and is not part of this repository. It judges every figure against the locked limits file, and only its last line SIGNOFF PASS is a sign-off. While a row stands in signoff/pending the run ends SIGNOFF OPEN.

From a fresh clone, run every testbench at the typical corner and print the table of rows:

```
make table
```

Run the tests, as CI does (pytest on the measurement scripts, then `signoff run` on every configuration in signoff/, then the pending list):

```
make test
```

`make sim BENCH=loop CORNER=ss_n20C_1v62` runs one testbench at one corner, and `make review` prints the operating figures above. CI runs `.ci/run`, which builds a virtual environment under build/venv from requirements.txt and then runs `make test`.

| testbench | prints |
|---|---|
| bench/dc.spice | inl_pct, dark_mv, min_slope_kohm (sweep to 26 uA, line fitted over 0 to 25 uA) |
| bench/step.spice | fs_v, gain_err_pct |
| bench/ac.spice | bw_mhz, the lowest over 14 photocurrents from dark to 25 uA |
| bench/loop.spice | pm_deg, pm_x_deg, pm_o_deg (Tian's method at FB, XS and OS, other loops closed, lowest over 10 photocurrents) |
| bench/thd.spice | thd_dbc (coherent FFT by measure.thd) |
| bench/noise.spice | in_rms_na (.noise integrated by measure.noise) |
| bench/offset.spice | out_mv (transient from power-up) |
| bench/idd.spice | idd_ua (transient) |
| bench/startup.spice | err_mv (supply ramp from zero) |
| bench/settle.spice | t_us (measure.settle) |
| bench/review.spice | standby and pair currents, rx, gate-node poles |
| bench/xnoise.spice | drain noise of one X device of each type at standby |

The measurement scripts in `measure/` read ngspice's wrdata tables and have their own tests in `tests/`. Two planted circuit faults are patches in tests/faults/ that signoff applies to a copy on every run. One drops a segment of Rf and must fail step_tt, and it does. The other halves the NMOS Z replica and should fail the dark row, but the source resistors hold its effect to 15 to 24 mV, so it is not caught and stands in signoff/pending as a listed miss.

The design choices and the failures met on the way are in doc/design_notes.md, and the review findings with the testbench that covers each are in doc/design_review.rst.
