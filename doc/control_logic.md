# SKIPT control logic

skipt_ctrl (rtl/skipt_ctrl.sv) sets the second gain and the ambient DAC from a serial port in SPI mode 0. A host writes a 16-bit frame, MSB first, while CSN is low, and the frame is applied on CSN's rising edge. The register that the frame replaces is shifted out on SDO in the same frame.

| port | direction | use |
|---|---|---|
| rstn | in | asynchronous reset, active low |
| csn | in | frame select, active low |
| sclk | in | serial clock, up to 10 MHz, low while CSN moves |
| sdi | in | frame data, sampled on the rising SCLK edge |
| sdo | out | readback, low while CSN is high |
| gain | out | 1 for 300 kOhm |
| dacen | out | powers the DAC and its reference |
| therm[14:0] | out | therm[i] high when code[7:4] > i |
| bin[3:0] | out | code[3:0] |

| frame bit | name | reset | readback |
|---|---|---|---|
| 15 to 10 | reserved, written 0 | 0 | bit 15 is the error flag, bits 14 to 10 read 0 |
| 9 | gain | 0 | gain |
| 8 | dac_en | 0 | dac_en |
| 7 to 0 | code | 0 | code |

A frame is applied only when exactly 16 rising SCLK edges came while CSN was low and its reserved bits are 0. Any other frame leaves the register as it was and sets the error flag, and the next valid frame clears the flag. Gain, DAC enable and code are flip-flops that change together on CSN's rising edge, with the code decoded into the thermometer and binary lines ahead of them. RSTN low clears the register, the error flag and the edge count, so a frame under way at reset counts only the edges after its release. RSTN must stay low until the supply is in range, because the flip-flops power up at random.

## Readback

SDO gives {error flag, 5'b0, gain, dac_en, code} as the register stood when CSN fell. Bit 15 is on SDO from CSN's falling edge, and bits 14 to 0 follow on SCLK's falling edges 1 to 15, so the host samples bit 15 on the first rising edge. SDO is low from the sixteenth falling edge on. The first bit passes through a gate on CSN rather than a flip-flop, and its delay from CSN's falling edge must fit in half an SCLK period at the slow library corner.

## Clocks

| flip-flops | clock | count |
|---|---|---|
| shift register, edge count, stale_clear | SCLK rising | 22 |
| sdo_bit, first_clear | SCLK falling | 2 |
| gain, dacen, code, therm, error flag, stale_set, first_set | CSN rising | 28 |

The edge count must start from zero in each frame, but it cannot be cleared by CSN going high, because that would race the flip-flops that sample the count on the same edge. Each frame therefore has a stale flag made of two flip-flops, stale_set on CSN's rising edge and stale_clear on SCLK's rising edge, and the flag is their exclusive OR. CSN's rising edge sets the flag, the first rising SCLK edge of the next frame clears it and starts the count at 1, and while it is set the frame has seen no edge. A second pair (first_set and first_clear) marks that no falling SCLK edge has come yet, which selects the error flag onto SDO. Every path between the domains is then a plain flip-flop to flip-flop path. The host's timing keeps it safe, because SCLK is low and still whenever CSN moves and CSN is stable whenever SCLK has an edge. For the flow this means three clocks (CSN rising, SCLK rising and falling) whose crossings are timed against those host margins, and one combinational path from CSN to SDO.

Yosys maps the RTL to 51 flip-flops and no latch (one thermometer flip-flop equals code[7] and is merged). `synth -top skipt_ctrl` gives 134 generic cells after `read_slang` and 139 after `read_verilog -sv`. Mapped to sky130_fd_sc_hd at tt it is 181 cells and 2032 um2.

## Testbenches

`make logic` and `make reset` compile with Icarus (iverilog -g2012) into build/logic and run. Each exits non-zero when the simulation did not run or did not print its figures, and a failed check is a figure, not an exit status.

The self-checking testbench (bench/logic/skipt_ctrl_tb.sv) drives SCLK at 10 MHz. SDI is valid only from 10 ns before to 10 ns after each rising edge and unknown otherwise, and the host samples SDO at both ends of that window. A mode 0 slave model in the testbench, written from the frame and pin tables, keeps its own register and edge count, decides each frame at CSN's rise, and predicts every SDO bit that the host samples. After each rising SCLK edge and after each frame the outputs are compared with the model, SDO is checked low while CSN is high, and any move of an output away from a CSN rising edge or a reset fails.

| case | frames |
|---|---|
| directed values, code boundaries | 26 |
| 15, 17, 0, 1, 32 and 48 edges and each reserved bit set, each read back and cleared by valid frames | 16 malformed, 28 valid |
| reset after 8 of 16 edges, after 16 of 32 edges and before the first edge | 3 |
| back to back with 10 ns of CSN high | 67 |
| every register value, each read back by the next frame | 1024 |
| random frames, seed 20240611 (70 % valid, 10 % reserved bits, 15 % 0 to 40 edges, 5 % reset in mid-frame) | 3000 |

The reset test (bench/logic/skipt_ctrl_reset_tb.sv) asserts RSTN with CSN, SCLK and SDI unknown, raises CSN, and releases RSTN with SCLK and SDI still unknown. It checks the 22 output bits in reset and again after release.

| figure | result |
|---|---|
| checks | 448218 |
| failures | 0 |
| bits_checked (22 bits, in reset and after release) | 44 |
| unknowns | 0 |
| wrong_values (bits not at their reset level) | 0 |

## Co-simulation in ngspice

`make rtl` compiles rtl/skipt_ctrl_cosim.sv, a wrapper with one input and one output vector, into build/rtl/skipt_ctrl.vvp. The a-device lists each vector from its most significant bit down. A deck uses these lines, with $ROOT as signoff gives it:

```
.model pins_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
abridge_in [rstn csn sclk sdi] [d_rstn d_csn d_sclk d_sdi] pins_in
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/skipt_ctrl.vvp"]
actl [d_rstn d_csn d_sclk d_sdi] [d_sdo d_gain d_dacen d_therm14 d_therm13 d_therm12 d_therm11 d_therm10
+ d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0 d_bin3 d_bin2 d_bin1 d_bin0] ctl
.model pins_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
abridge_out [d_sdo d_gain d_dacen d_therm14 ... d_bin0] [sdo gain dacen therm14 ... bin0] pins_out
```

Give the input bridge one threshold (in_low equal to in_high). With a band between them, every input edge passes through x, and Icarus takes both 0 to x and x to 1 as rising edges, so each frame counts 32 edges and is refused. The compiled wrapper carries a timescale line, without which every output stays at 0 V and nothing reports an error.

The modes testbench (bench/modes.spice) runs the compiled logic in ngspice inside the whole circuit through bench/control.spice. Its host, bench/modes_host.spice, is typed out by bench/modes_host.py (`make bench/modes_host.spice`): each input is a PWL source with 2 ns edges through 200 Ohm into 20 fF, RSTN is released at 1 us, and SCLK runs at 10 MHz. The deck samples SDO at every rising SCLK edge and every control line after each frame is applied, compares them with what the serial protocol gives, and prints readback_bits, readback_errors, line_checks and line_errors.

| CSN falls at | frame | read back | what it does |
|---|---|---|---|
| 2 us | 0x0200 | 0x0000 | second gain (300 kOhm) |
| 34 us | 0x0000 | 0x0200 | back to 30 kOhm |
| 54 us | 0x01C8 | 0x0000 | DAC on at code 200 |
| 66 us | 0x00E4, 15 bits | 0x01C8 (first 15 bits) | refused, sets the error flag |
| 68 us | 0x01C8 | 0x81C8 | applied again, reads the error flag and clears it |
