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

The follower compares X with REF and drives the node T. A deep n-well source follower carries T to the PMOS X gate (GP), and the PMOS cascode gates sit on VCP, 0.2 V below GP, so the PMOS X device and its replica keep their saturation and their current is not capped on a full-scale edge. The NMOS X gate (GN) is the source of a follower from VBN, whose current is five times a copy of the PMOS X current less a 2 uA pull-up, so an NMOS translinear loop referred to VSS sets the product of the two X currents and the follower loop makes them equal at standby (2.4 uA each at tt). VBN is coupled to T by 0.58 pF, so GN follows T on an edge. Replicas of both X devices copy the X current onto Z, where Cz with a series 8 kOhm resistor sets the transimpedance loop, and a class-AB buffer drives OUT from Z. The buffer's standby is the drop of its translinear loop across a poly resistor under the NMOS output, which holds it within 14 % (3 sigma) under mismatch. Each X device and replica has a 20.6 kOhm source resistor with a bypass capacitor, which keeps full-scale steps free of limit cycles while the follower loop keeps a lead at its crossover.

## Blocks

Each block is one SPICE subcircuit in `spice/`, with the reason for each device size beside it.

| block | file | function |
|---|---|---|
| bias | spice/skipt_bias.spice | takes 5 uA at IBIAS, makes the PMOS, tail and cascode lines and the buffer's 2.5 uA |
| follower | spice/skipt_follower.spice | P pair (74 uA) and N pair on a degenerated NMOS mirror, folded into T |
| X stage | spice/skipt_xstage.spice | T load, gate followers, class-AB copy and translinear reference, push-pull X devices with cascodes |
| Z mirrors | spice/skipt_zmirror.spice | cascoded replicas of both X devices, summed at Z |
| buffer | spice/skipt_buffer.spice | Z to OUT, complementary pairs on an 11 uA steered tail, class-AB output of 14 uA standby |
| core | spice/skipt_core.spice | the five blocks, Rf (six high-po segments), Rz and Cz, the LVS source of the drawn core |
| TIA | spice/skipt_tia.spice | skipt_analog, the core with XS tied to IN and OS and FB tied to OUT, the second gain and the DAC; skipt_tia, the same with every control line at its reset level |

| pin of skipt_core | use |
|---|---|
| VDD, VSS | 1.62 to 1.98 V |
| IBIAS | 5 uA into the pin |
| REF | Y terminal, 0.5 V through 1 kOhm |
| IN | X terminal, detector cathode |
| XS | follower sense, tied to IN |
| OUT | output, 10 pF and 20 kOhm to the reference source, not to REF |
| OS | buffer sense, tied to OUT |
| FB | top of Rf, tied to OUT |

Two NMOS devices in the X stage (the PMOS gate follower and its copy in the T0 reference) and the buffer's gate followers have their body tied to their source, so the drawn core puts them in isolated p-wells inside deep n-wells.

## Modes

Two modes go beyond the base amplifier, and a small serial control sets both. The second gain (G1) puts 270 kOhm in series with Rf for 300 kOhm, and the ambient DAC supplies up to 25.5 uA into IN in steps of IBIAS/50, so Rf carries only the photocurrent less the ambient and OUT = REF + (Ipd - Idac) Rf. At reset the IP is the base amplifier at 30 kOhm with the DAC off and drawing no current.

```
 RSTN CSN SCLK SDI --> skipt_ctrl --+--> GAIN -------------------> skipt_gain: Rf_b 270 kOhm RM to IN, NMOS switch across it
 (rtl/skipt_ctrl.sv)     |          +--> DACEN, T[14:0], B[3:0] --> skipt_dac: PMOS sources from VDD into IN
                         +--> SDO
 OUT = FB --- Rf 30 kOhm (skipt_core) --- RM --- skipt_gain --- IN <--- skipt_dac <--- IBIAS pin (lifted 0.65 V above the core's NB)
```

| block | file | function |
|---|---|---|
| second gain | spice/skipt_gain.spice | Rf_b (nine 30 kOhm segments of res_high_po at w 0.35 um) and a 40 by 0.15 um NMOS switch across it at the X end, with a local inverter from GAIN |
| ambient DAC | spice/skipt_dac.spice | pin resistor, a degenerated 8x copy of the core's bias diode, 25 PMOS reference sources, 15 thermometer units of 1.6 uA and binary sources of 0.8 to 0.1 uA, each degenerated by 0.3 V and switched behind a cascode |
| control | rtl/skipt_ctrl.sv | the serial port, the register and its readback, the thermometer decode (doc/control_logic.md) |

| pin | kind | use |
|---|---|---|
| RSTN | digital in | asynchronous reset, active low: 30 kOhm, DAC off; hold it low until VDD is 1.62 V or more |
| CSN, SCLK, SDI | digital in | serial write in SPI mode 0, SCLK up to 10 MHz, SDI sampled on the rising edge |
| SDO | digital out | readback: bit 15 from CSN's falling edge, bits 14 to 0 on SCLK's falling edges 1 to 15, low while CSN is high |
| IBIAS | analog in | 5 uA into the pin, which sits 0.65 V above the core's bias diode (1.24 V at tt_027C_1v80, higher at the cold slow corner), so the source must keep its current within VDD less about 1.4 V |

| frame bit | name | reset | use |
|---|---|---|---|
| 15 to 10 | reserved | 0 | written 0; bit 15 reads back the error flag |
| 9 | gain | 0 | 0 for 30 kOhm, 1 for 300 kOhm |
| 8 | dac_en | 0 | powers the DAC and its reference |
| 7 to 0 | code | 0 | ambient current, IBIAS/50 (0.1 uA) a step, 25.5 uA at 255 |

To write a frame, pull CSN low with SCLK low, put bit 15 on SDI, and clock the 16 bits MSB first on rising SCLK edges. Raise CSN after the sixteenth falling edge. The frame is applied on CSN's rising edge, and only when exactly 16 rising edges came and bits 15 to 10 are 0. Any other frame leaves the register as it was and sets the error flag, which the next valid frame clears. For example, 0x01C8 turns the DAC on at code 200 (20 uA) in the 30 kOhm gain, and 0x0200 selects 300 kOhm with the DAC off. Gain and code change on the same edge, so with the DAC already on, one frame can raise the gain and set the code without OUT passing through overrange. A frame that enables the DAC and raises the gain together drives OUT above the range until the DAC has started, so enable the DAC in an earlier frame. While you write a frame, SDO shifts out the register as it stood when CSN fell, with the error flag as bit 15.

In G1 the gain is 300 kOhm over 0 to 2.5 uA of uncancelled photocurrent. A code above the photocurrent drives OUT below REF to the buffer's lower limit, and a gain change with more than 2.5 uA uncancelled drives it to the upper limit. The dark output in G1 carries the X devices' mismatch times 300 kOhm (about 30 mV sigma), which the LED-off sample takes out.

## Results

Every row of the base amplifier is judged on the extracted core. `signoff run signoff/skipt.toml`, as CI runs it, simulates the netlist extracted from the drawn core (capacitance only) at the five corners of the limits file. The schematic column comes from `signoff sim signoff/skipt.toml dc step ac loop thd noise idd startup settle headroom --schematic --samples 0` at the same corners, so it has no mismatch rows. "Worst" is the corner that comes closest to the limit, and the range is over the corners where the row is judged. The model column comes from the model bench at the same five corners (`make ppg` runs it through `signoff sim signoff/skipt.toml model`), fitted to the extracted core at 12.5 uA. Its THD is that of the static transfer alone, so it leaves out the distortion at 50 kHz that the thd testbench sees. Every row of the specification's table is met on the extracted core with the specification's 20 pF detector. Every loop of the core keeps 55 deg at every corner only from 20 to 25 pF of detector capacitance, and 45 deg from 15 to 50 pF (datasheet, Detector capacitance). The project's own rows for the edge back to dark, the supply current under mismatch and the follower margin under mismatch are not met yet, and stand in signoff/pending with their best figures.

The figures in the two tables below were taken before the second gain and the DAC joined the netlist. With them in it (`signoff run signoff/skipt.toml` from `.ci/run` on a clean clone, extracted core), every row of the specification's table is still met where it is judged, and the closest are pm_follower at 55.1 deg and pm at 58.8 deg at ff_085C_1v98, idd at 195.4 uA and noise at 1.24 nA at tt_027C_1v80, and an offset of 8.6 mV (3 sigma). The supply current fell 2.3 uA because the IBIAS pin now sits 0.65 V higher, so the testbench source's 10 MOhm takes less of the bias current. Of the project's mismatch rows, pm_mismatch reads 55.9 deg (ff_085C_1v98 sample 6) and pm_buffer_mismatch 63.8 deg (ss_n20C_1v62 sample 18), both met, while idd_mismatch reads 213.1 uA and pm_follower_mismatch 51.0 deg (ff_085C_1v98 sample 5), both still missed.

| row | limit | schematic, worst | extracted, worst | extracted, range | model, worst |
|---|---|---|---|---|---|
| closed-loop bandwidth (bw) | at least 2 MHz | 2.46 MHz, ss_085C_1v62 | 2.46 MHz, ss_085C_1v62 | 2.46 to 4.80 MHz | 2.51 MHz at 12.5 uA, ss_n20C_1v62 |
| transimpedance loop margin (pm) | at least 55 deg | 60.2 deg, ff_085C_1v98 | 59.2 deg, ff_085C_1v98 | 59.2 to 71.9 deg | 64.8 deg at 12.5 uA, ff_085C_1v98 |
| follower loop margin (pm_follower) | at least 55 deg | 58.9 deg, ff_085C_1v98 | 55.3 deg, ff_085C_1v98 | 55.3 to 70.3 deg | no figure |
| buffer loop margin (pm_buffer) | at least 55 deg | 71.0 deg, ff_085C_1v98 | 69.7 deg, ss_n20C_1v62 | 69.7 to 71.9 deg | no figure |
| THD, 50 kHz, 2.5 to 22.5 uA (thd) | at most -50 dBc | -77.6 dBc, ss_085C_1v62 | -77.4 dBc, ss_085C_1v62 | -86.5 to -77.4 dBc | -95.2 dBc, static part only, ss_085C_1v62 |
| deviation from best-fit line (inl) | at most 0.5 % FS | 0.100 %, ss_085C_1v62 | 0.098 %, ss_085C_1v62 | 0.0004 to 0.098 % | 0.097 %, ss_085C_1v62 |
| input noise, 10 Hz to 100 kHz (noise) | at most 1.5 nA rms | 1.23 nA, tt_027C_1v80 | 1.24 nA, tt_027C_1v80 | 1.13 to 1.24 nA (tt and slow corners) | 1.25 nA, tt_027C_1v80 |
| output offset, 30 fixed-seed samples (offset) | at most 25 mV | not run | 7.9 mV, tt_027C_1v80 | mean less and plus 3 sigma -7.9 and 6.2 mV | no figure |
| supply current, dark (idd) | at most 200 uA | 196.0 uA, tt_027C_1v80 | 197.7 uA, tt_027C_1v80 | tt only | no figure |
| full-scale step (step_tt) | 0.735 to 0.765 V | 0.750 V, tt_027C_1v80 | 0.750 V, tt_027C_1v80 | tt only | no figure |
| gain against the corner's own Rf (gain) | -2 to 2 % | -0.127 %, ss_085C_1v62 | -0.126 %, ss_085C_1v62 | -0.126 to -0.021 % | no figure |
| dark output less reference (dark) | -25 to 25 mV | -1.50 mV, ff_n20C_1v98 | -2.05 mV, ss_n20C_1v62 | -2.05 to -0.29 mV | -2.05 mV, ss_n20C_1v62 (from the dc sweep) |
| least incremental transimpedance (monotonic) | at least 0 kOhm | 25.3 kOhm, ff_n20C_1v98 | 25.3 kOhm, ff_n20C_1v98 | 25.3 to 34.1 kOhm | no figure |
| start-up error after a supply ramp (startup) | at most 25 mV | 1.50 mV, ff_n20C_1v98 | 2.05 mV, ss_n20C_1v62 | 0.29 to 2.05 mV | no figure |
| model against transistors (model_bw) | at most 10 % | not run | 2.92 %, ss_n20C_1v62 | 0.23 to 2.92 % | the row itself |
| THD stretch goal (thd_60) | at most -60 dBc | -77.6 dBc, ss_085C_1v62 | -77.4 dBc, ss_085C_1v62 | stretch | -95.2 dBc, static part only |
| settling to 0.1 % after 20 uA (settle) | at most 5 us | 0.75 us, ss_085C_1v62 | 0.75 us, ss_085C_1v62 | stretch, 0.44 to 0.75 us | no figure |

The project's own rows, in signoff/skipt.toml, from the same runs:

| row | limit | schematic, worst | extracted, worst | extracted, range |
|---|---|---|---|---|
| overshoot on the 0 to 25 uA edge (overshoot_rise) | at most 20 % | 3.6 %, ff_n20C_1v98 | 3.4 %, ff_085C_1v98 | 1.4 to 3.4 % |
| overshoot on the 25 to 0 uA edge (overshoot_fall) | at most 20 % | 25.6 %, ff_n20C_1v98, missed | 24.5 %, ff_n20C_1v98, missed | 14.6 to 24.5 % (fast corners missed) |
| PMOS X device and replica headroom (x_pmos_headroom) | at least 100 mV | 104.6 mV, ss_085C_1v62 | 104.9 mV, ss_085C_1v62 | 104.9 to 126.9 mV |
| idd, mean plus 3 sigma of 30 samples (idd_mismatch) | at most 200 uA | not run | 216.5 uA, tt_027C_1v80, missed | mean 197.6 uA, sigma 6.3 uA |
| pm in each of 30 samples (pm_mismatch) | at least 55 deg | not run | 55.3 deg, ff_085C_1v98 | 55.3 to 69.6 deg over tt and ff_085C_1v98 |
| pm_follower in each of 30 samples (pm_follower_mismatch) | at least 55 deg | not run | 49.8 deg, ff_085C_1v98, missed | 49.8 to 66.8 deg over tt and ff_085C_1v98 |
| pm_buffer in each of 30 samples (pm_buffer_mismatch) | at least 55 deg | not run | 64.0 deg, ss_n20C_1v62 | 64.0 to 73.4 deg over tt and ss_n20C_1v62 |

Over 30 fixed-seed samples at tt the supply current of the extracted core has a sigma of 6.3 uA (`signoff run signoff/skipt.toml`). On the schematic (`signoff sim signoff/skipt.toml review --schematic --corner tt_027C_1v80,ff_085C_1v98 --samples 30`) the buffer's standby has a 3-sigma spread of 13 % of its mean at tt, and the X standby a sigma of 7.5 % at tt and 6.7 % at ff_085C_1v98. `make crossings` runs the shortest testbenches at the crossings of the ranges (slow transistors with low passives, fast and hot at 1.62 V, sf and fs) and writes doc/crossings.md, failures included.

The operating figures that the design review asked for come from `make review`, which runs the review, power and xnoise testbenches on the schematic at three corners.

| figure | tt_027C_1v80 | ss_n20C_1v62 | ff_n20C_1v98 |
|---|---|---|---|
| X standby, PMOS and NMOS (uA) | 2.43, 2.43 | 2.31, 2.31 | 2.59, 2.59 |
| buffer output standby, PMOS and NMOS, every unit (uA) | 14.4, 14.3 | 12.1, 12.1 | 15.0, 15.0 |
| buffer supply current from the power testbench (uA), nbias below VDD (V) | 46.5, 0.39 | 41.0, 0.11 | 48.7, 0.55 |
| N pair current at REF = 0.5 V (uA), its gm per device (uS) | 1.20, 14.6 | 0.27, 4.1 | 0.65, 9.4 |
| P pair current (uA), its gm per device (uS) | 73.8, 633 | 64.5, 622 | 74.4, 729 |
| follower gain to T at 2 MHz | 9.9 | 9.7 | 10.2 |
| X resistance rx (Ohm) and X pole with 20 pF (MHz) | 2190, 3.6 | 2200, 3.6 | 1910, 4.2 |
| poles of XS to T, to GP and to GN (MHz) | 36, 32, 41 | 36, 31, 43 | 42, 37, 52 |
| lowest VSD of the PMOS X device and replica, VDS of the NMOS pair, 0 to 25 uA (mV) | 124, 259 | 128, 227 | 114, 226 |
| drain noise of one X device, nfet and pfet at 2 uA (nA rms) | 0.67, 0.32 | 0.70, 0.30 | 0.71, 0.34 |
| four X devices and replicas together at 2 uA (nA rms) | 1.05 | 1.08 | 1.11 |

The supply current by block is printed by the power testbench and tabled in the design notes.

### Modes

The rows of the modes come from `signoff run signoff/skipt.toml` as `.ci/run` ran it on a clean clone, on the extracted core with skipt_gain and skipt_dac on their schematics, which are not drawn yet. The DAC's DNL and least step are the worst of 30 fixed-seed samples at tt_027C_1v80, and noise_dac is judged at the tt and slow corners.

| row | limit | worst | range over the corners |
|---|---|---|---|
| G1 step against the corner's own 300 kOhm (gain_g1) | -2 to 2 % | -0.66 %, ss_085C_1v62 | -0.66 to -0.19 % |
| DAC at code 200 against 200 IBIAS/50 (dac) | -5 to 5 % | 2.39 %, ff_085C_1v98 | -0.26 to 2.39 % |
| transimpedance loop margin in G1 (pm_g1) | at least 55 deg | 81.5 deg, ff_085C_1v98 | 81.5 to 84.2 deg |
| readback errors, 79 SDO bits (readback_errors) | 0 | 0 | 0 at every corner |
| control-line errors, 105 checks (line_errors) | 0 | 0 | 0 at every corner |
| settling to 0.1 % after a gain change (gain_settle) | at most 10 us | 3.63 us, ss_085C_1v62 | 2.08 to 3.63 us |
| follower loop margin in G1 (pm_follower_g1) | at least 55 deg | 90.3 deg, ff_085C_1v98 | 90.3 to 96.7 deg |
| G1 deviation from the best-fit line (inl_g1) | at most 0.5 % FS | 0.40 %, ss_085C_1v62 | 0.0033 to 0.40 % |
| least incremental transresistance in G1 (monotonic_g1) | at least 0 kOhm | 258 kOhm, ff_n20C_1v98 | 258 to 322 kOhm |
| Z transresistance up to OUT = 1.40 V (zt_top) | at least 35 MOhm | 1.17 MOhm, ss_085C_1v62, missed | 1.17 to 118 MOhm |
| input noise with the DAC at full code (noise_dac) | at most 1.5 nA rms | 1.65 nA, tt_027C_1v80, missed | 1.54 to 1.65 nA (tt and slow corners) |
| DAC full scale (dac_full_scale) | -5 to 5 % | -0.91 %, ss_n20C_1v62 | -0.91 to 0.64 % |
| DAC DNL in every one of 30 samples (dac_dnl) | at most 0.5 LSB | 0.27 LSB, tt_027C_1v80 sample 22 | 0.092 to 0.27 LSB |
| DAC least step in every one of 30 samples (dac_monotonic) | at least 0 LSB | 0.73 LSB, tt_027C_1v80 sample 22 | 0.73 to 0.96 LSB |
| DAC least step, nominal (dac_monotonic_corners) | at least 0 LSB | 0.957 LSB, ff_085C_1v98 | 0.957 to 0.979 LSB |
| DAC current into IN with DACEN low (dac_leakage) | at most 1 nA | 0.11 nA, ss_085C_1v62 | 0.041 to 0.11 nA |
| DAC supply current with DACEN low (dac_off_supply) | at most 10 nA | 0.71 nA, ff_085C_1v98 | 0.20 to 0.71 nA |

The DAC testbench also prints its capacitance at IN (6 to 7 fF off, 128 to 160 fF at full code) and the IBIAS pin's voltage (1.24 V at tt_027C_1v80). At the eight skewed corners (sf and fs, -20 and 85 C, 1.62 V, low and high passives, in a development configuration before the off-state pull devices were added) its full scale stays within -1.52 to 0.30 % and its DNL under 0.085 LSB. The modes testbench takes 3 minutes a corner on one thread. The missed rows and the review's open findings stand in signoff/pending, and the design notes record the attempts.

## Drawn core

![Drawn core](doc/skipt_core_layout.png)

The core (skipt_core with Rf, Rz and Cz) is drawn by layout/skipt_core.py, a klayout.db script that `make layout` runs into build/gds/skipt_core.gds. The picture above is written by the same script (`make doc/skipt_core_layout.png`). Each block is one function whose device table follows its schematic, placed in rows with the supplies and bias lines in a channel on the left and each signal net on its own trunk next to its devices. The follower's P pair is in common centroid (ABBAABBA) and its N pair ABBA, both with dummies, each X device is interleaved with its Z replica, Rf is six segments in one row with a dummy at each end, and Cz is one MIM plate. The NMOS followers with their body on their source sit in four isolated p-wells, one for each body net.

`signoff run signoff/skipt_core.toml` (kind analog, at tt_027C_1v80, ss_n20C_1v62 and ff_085C_1v98) checks the drawing and simulates its extracted netlist (capacitance only):

| check | result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | zero errors in both |
| LVS against spice/skipt_core.spice and the five blocks | match |
| area | 92.1 by 292.3 um, 26925 um2 |
| gain against the corner's own Rf (gain), extracted | -0.029 to -0.023 % |
| wiring capacitance, extracted | 1781 fF |
| planted layout fault (one Rf link not drawn) | caught by LVS |

signoff/skipt.toml lists skipt_core as its one leaf with the same layout, so every row of the results above runs on this extracted netlist. The review, power and xnoise testbenches probe devices by their schematic names, so they run on the schematic only (`make review`) and no row judges them. What each loop lost to the wiring is tabled in the design notes.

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

`make sim BENCH=loop CORNER=ss_n20C_1v62` runs one testbench at one corner. Every run goes through signoff, which supplies the kit's models for the corner and the blocks, so the testbenches name no kit path. `make review` prints the operating figures above, and `make crossings` runs the crossings on the extracted core (outside CI, about 20 minutes on 8 cores). Three more targets run outside CI for the datasheet: `make ppg` (the model's 60 s PPG records at the five corners, about a minute), `make offset200` (200 offset samples at tt, about 6 minutes) and `make plots` (the datasheet's curves, about 10 minutes). CI runs `.ci/run`, which installs Icarus Verilog where it is missing, builds a virtual environment under build/venv from requirements.txt and then runs `make test`. On a clean clone with 8 cores it took 78 minutes, most of it in the 95 loop runs of the mismatch rows, each of which now carries the DAC.

| testbench | prints |
|---|---|
| bench/dc.spice | inl_pct, dark_mv, min_slope_kohm (sweep to 26 uA, line fitted over 0 to 25 uA) |
| bench/step.spice | fs_v, gain_err_pct, overshoot_rise_pct, overshoot_fall_pct, in_min_v (25 uA step and back) |
| bench/ac.spice | bw_mhz, the lowest over 14 photocurrents from dark to 25 uA |
| bench/loop.spice | pm_deg, pm_x_deg, pm_o_deg (Tian's method at FB, XS and OS, other loops closed, lowest over 10 photocurrents) |
| bench/thd.spice | thd_dbc (coherent FFT by measure.thd) |
| bench/noise.spice | in_rms_na (.noise integrated by measure.noise) |
| bench/offset.spice | out_mv (transient from power-up) |
| bench/idd.spice | idd_ua (transient) |
| bench/startup.spice | err_mv (supply ramp from zero) |
| bench/settle.spice | t_us (measure.settle) |
| bench/headroom.spice | x_pmos_vsd_min_mv and the NMOS pair's lowest VDS, from dark to 25 uA |
| bench/review.spice | standby and pair currents, rx, gate-node poles (schematic only, as it probes devices) |
| bench/power.spice | supply current by block and its main branches |
| bench/xnoise.spice | drain noise of one X device of each type at standby |
| bench/dc_g1.spice | inl_pct, min_slope_kohm, gain_err_pct and zt_min_mohm in the 300 kOhm gain (sweep to 3.6 uA, line fitted over 0 to 2.5 uA) |
| bench/loop_g1.spice | pm_deg, pm_x_deg, pm_o_deg in the 300 kOhm gain, lowest from dark to 2.5 uA |
| bench/modes.spice | readback_errors, line_errors, gain_settle_us, g1_gain_err_pct and dac_err_pct, with the control logic in Icarus through d_cosim |
| bench/dac.spice | fs_err_pct, dnl_lsb, inl_lsb, min_step_lsb, leak_na, idd_off_na and the capacitance at IN, the DAC alone into 0.5 V over its 256 codes |
| bench/dac_noise.spice | dac_noise_na and dac_noise_ppm, the DAC's own current noise at full code |
| bench/noise_dac.spice | in_rms_na with the DAC at full code taking 25.5 uA of ambient |
| bench/logic (command, make logic) | checks and failures of the self-checking testbench of skipt_ctrl |
| bench/logic (command, make reset) | bits_checked and unknowns after reset with every other input unknown |
| model.bench (command, decks in bench/model/) | model_bw_mhz, transistor_bw_mhz, bw_err_pct, model_pm_deg and the fitted parameters (see model/README.md) |

The measurement scripts in `measure/` read ngspice's wrdata tables and have their own tests in `tests/`. Three planted circuit faults are patches in tests/faults/ that signoff applies to a copy on every run, to the schematic and to the layout script alike, so that the faulty core is drawn and extracted too. One drops a segment of Rf and must fail step_tt, one halves the NMOS Z replica and must fail the dark row, and one draws Cz at twice its area, which moves the model's fitted Cz from 1.35 to 2.82 pF and its bandwidth from 3.33 to 1.55 MHz at tt and must fail the bw row. All three are caught on the extracted core.

The datasheet, with the error budget, the PPG records and the curves, is doc/datasheet.md. The design choices and the failures met on the way are in doc/design_notes.md, and the review findings with the testbench that covers each are in doc/design_review.rst.
