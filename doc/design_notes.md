# Design notes

These notes record the design failures met while the first cut of the SKIPT core was built, each with its cause and the fix that went in. Unless a note names a testbench, its figures come from development decks run in ngspice on the schematic with the kit's combined models, at the process corners named and with nominal resistor and capacitor corners. Those decks are not kept, so read their figures as the reason for a choice. The results are in the README, each with the command that made it.

## Follower input pair transconductance

The Budgets section of the SKIPT architecture expected 1.1 mS from a P pair carrying 40 uA a side. The kit's pfet_01v8 in weak inversion gives only 17 to 20 per volt of gm/ID (a slope factor near 2.2), so 40 uA gives 0.61 mS at tt and 0.77 mS at ss_n20C, at any width from 400 um to 1600 um. A pair with 1.1 mS would need about 130 uA of tail current, and the supply current would pass 200 uA.

The fix is structural. Both X-device gates are driven through followers with their own current, so the pair drives only the small node T (56 fF), and the follower gain comes from the load at T rather than from the pair.

## Monticelli floating pair does not fit at 1.62 V

A floating PMOS and NMOS between the gate drives failed at ss_n20C_1v62. The PMOS gate sits at 0.61 V there, so a floating PMOS with its source on that node would need its own gate near -0.35 V. An NMOS source follower lifted the drive node by one VGS, but with its body at VSS the body effect put T at 1.93 V at ff_085C_1v98, which left the node's current source no headroom. The follower was moved into its own deep n-well with its body tied to its source, which holds T at 1.77 V there. With both gates buffered, a Monticelli pair between the two buffer inputs would need an NMOS gate three VGS above VSS, and that stack measured 1.75 V at tt.

## Floating pair loaded the gain node with the NMOS gates

With a floating pair between T and the NMOS gate, the currents that charge the NMOS gates (0.37 pF) came from T. The gate capacitance appeared at T, which put the T pole near 6 MHz and left the follower loop with 10 to 16 degrees of margin.

The class-AB control was rebuilt around a current copy. A half-size PMOS copy of the PMOS X device feeds an NMOS mirror that sinks four times the PMOS current from the NMOS gate node. That node is the source of an NMOS follower whose gate sits at VBN, the sum of two gate-source voltages taken from copies of the NMOS X device and of the follower at their standby densities. The NMOS translinear loop referred to VSS therefore fixes the product of the two X currents, and the follower loop makes them equal at standby. The review testbench gives 1.91 to 2.28 uA of standby over tt_027C_1v80, ss_n20C_1v62 and ff_n20C_1v98 (`make review`).

## Bypass capacitors wired as transistors

The first MOS bypass capacitors were written with the node on the drain and VSS on the gate, so they were off transistors rather than capacitors. A node that should have been bypassed was not, and the follower loop showed a resonance near 11 MHz. Every MOS capacitor now has the bypassed node on its gate.

## Follower mirror offset

The NMOS mirror under the P pair ran its output device at 0.27 V against 0.6 V on its diode, so it sank 1.8 uA less than the diode and X sat 11 mV below the reference at tt. Stacking a matched diode on the mirror input to lift the output node took the XS-side pair device out of saturation at ss_085C_1v62, where the loop lost its operating point. The fold cascode's gate is now biased by its own replica stack (a copy of the mirror diode, with its degeneration, under a copy of the cascode), so the output node sits at the diode voltage. The dark row now reads -2.9 to 0.7 mV over the five corners in `signoff run`.

## Input noise from the follower mirror

The first whole-circuit .noise read 1.41 nA at tt against the 1.5 nA limit. Apart from the X devices and their replicas, the largest terms were the two 40 uA mirror devices under the P pair (0.49 nA each, flicker). A 5 kOhm degeneration resistor under each cut them to 0.1 nA but raised the mirror pole enough to cost 5 degrees of follower margin, so the resistors were set to 2.5 kOhm. The noise row now reads 0.95 to 1.14 nA at the three noise corners in `signoff run`.

## Limit cycle after a full-scale step

The first whole-circuit step testbench showed OUT swinging between 0.29 V and 1.70 V after the 25 uA step at four of the five corners, although every small-signal margin looked sound. Two causes were found.

The resistor that loads T returned to T0, a replica of the standby level of T, which had a 16 pF bypass to hold it still. A full-scale step drove T 1 V low for about 100 ns, the resistor pulled T0 down by 0.5 V, and the 3 uA chain needed microseconds to restore it. While T0 was low, T sat low with it and the PMOS X device stayed on. The bypass was removed and the chain raised to 10 uA, so T0 has no memory and recovers at once.

The X devices run in weak inversion, so a gate swing of a few hundred millivolts multiplied their current a hundredfold. The follower loop's crossover rose with the current and the loop oscillated while it was large. A 10.8 kOhm resistor under each X device, each replica and their copies kept the current near linear in the gate swing, and it also reduced the X devices' share of the input noise. The resistors are now 20.6 kOhm with capacitors across them that act only above about 3 MHz (see the next section), and the step and settle testbenches settle at all five corners with them.

After both changes the step and settle testbenches settle at all five corners, and step_tt reads 0.747 V in `signoff run`.

## Follower margin with the transimpedance loop closed

The follower margin was first tuned in a development deck that broke the loop at XS but also held FB at AC ground, so the transimpedance loop was open. It read 60 to 78 degrees. The loop testbench, which uses Tian's method with the other loops closed as the row requires, read 37 to 46 degrees over the five corners for the same circuit. The difference is the factor (1 + Zt B/Rf) of the Loops and poles section of the SKIPT architecture: the replica current returns to X through Z, the buffer and Rf, and at the follower crossover (about 5 MHz) it costs about 27 degrees.

Five changes were tried against that testbench's measurement, each at tt and at the worst corner:

| attempt | follower crossover | follower margin | transimpedance margin |
|---|---|---|---|
| T load raised from 21 kOhm to 30, 45 and 70 kOhm | 6.2 to 10.3 MHz | 37 to 12 deg at tt | 74 to 84 deg at tt |
| Rz raised from 8 to 16 and 24 kOhm | 5.8 to 6.6 MHz | 40 and 36 deg at tt | 78 and 85 deg at tt |
| T load at 21 kOhm with the 8 kOhm Rz | 4.9 MHz | 42 deg at tt, 37 deg at ff_085C | 68 deg at tt, 61 deg at ff_085C |
| 3.5 pF across each 10.8 kOhm X source resistor, T load 13 kOhm, Cz 1.8 pF | 5 to 6 MHz | 61 deg at tt, 52 deg at ff_085C | 66 deg at tt, 61 deg at ff_085C |
| source resistors doubled to 20.6 kOhm with 2.5 pF across them, T load 25 kOhm, Cz 1.46 pF (kept) | 5 to 7 MHz | 69 deg at tt, 57 deg at ff_085C | 62 deg at tt, 58 deg at ff_n20C |

A higher follower crossover cuts the transimpedance term but meets the poles at T and at the two gate nodes (32 to 62 MHz in the review testbench). The kept change gives the X stage a lead instead: above about 3 MHz the capacitors take the source resistors out, so the X transconductance doubles where the follower loop crosses over. The lead lowered the closed-loop bandwidth, which the smaller Cz restored. In `signoff run` the follower row now reads 56.8 to 77.1 degrees, the transimpedance row 57.9 to 66.7 degrees and the bandwidth row 2.14 to 4.47 MHz. All three are met but with little margin for the extracted layout, where the architecture's answer (an X pole near 15 MHz with gate poles three times higher) would take roughly twice the follower and gate-follower current.

## PMOS X device headroom

The PMOS cascode line VCP first came from a single weak diode in the bias block. It left the PMOS X device and its Z replica only 10 to 35 mV from source to drain at every corner, so both ran in triode. Their currents still matched, because the cascodes held both drains within 6 mV of each other, but in triode their transconductance was half of what the sizes assumed.

VCP is now made in the X stage from GP. The 8 uA GP sink returns through a 25 kOhm resistor from GP to VCP, so the cascode gates sit 0.2 V below the X gate and XP and ZP follow it. XM15 and XM1 keep 0.12 to 0.14 V in the dark at every corner. The review testbench prints the lowest figures over 0 to 25 uA:

| corner | PMOS X and replica, VSD (mV) | NMOS X and replica, VDS (mV) | PMOS cascodes, VSD (mV) | NMOS cascodes, VDS (mV) |
|---|---|---|---|---|
| tt_027C_1v80 | 124 | 259 | 336 | 189 |
| ss_n20C_1v62 | 127 | 227 | 65 | 219 |
| ss_085C_1v62 | 104 | 299 | 33 | 145 |
| ff_n20C_1v98 | 114 | 226 | 659 | 225 |
| ff_085C_1v98 | 115 | 297 | 615 | 154 |

At ss_085C_1v62 and full scale, Z reaches 1.43 V, which leaves 0.19 V from VDD for the replica source resistor (54 mV), XM1 and XM2. XM1 keeps 104 mV, and XM2 is left 33 mV against its saturation voltage of 86 mV, so the replica cascode is in triode there. The replica then carries 1.2 % less than the X device (0.9 mV at OUT). A saturated XM2 and 0.1 V on XM1 together need about 0.22 V, so this case can only close with less source-resistor drop or less buffer offset at Z.

Because the X devices are now saturated, the follower loop gain rose by about two. The T load was cut from 25 kOhm to 3.1 kOhm and the PMOS bypass capacitors from 2.5 pF to 1.25 pF to restore the follower margin.

## Full-scale edges limited by the X current

The step testbench, extended to step back to the dark, showed OUT overshooting by 50 % on the 25 uA edge and by 31 % on the edge back at tt_027C_1v80, with IN dipping to 0.29 V. Runs that remove one suspect at a time (development decks at tt_027C_1v80, rise and fall overshoot) located the cause:

| change | rise | fall | IN lowest |
|---|---|---|---|
| none | 50.0 % | 31.1 % | 0.290 V |
| GP sink raised from 8 to 32 uA | 50.1 % | 32.2 % | 0.292 V |
| X and replica source resistors cut to 1 kOhm | 53.2 % | 15.3 % | 0.415 V |
| X and replica cascodes shorted | 3.7 % | 26.6 % | 0.481 V |

The gate-follower slew does not set the edge. The fixed cascode gate does: XP stays near VCP plus the cascode VSG, so S15 can fall only by the small VSD of XM15 before the current stops, which caps the PMOS X device at about 2.6 uA. The detector capacitance supplies the rest of the 25 uA, IN sags and OUT must overshoot to recharge it. Every millivolt of that sag returns through the replicas onto Z multiplied by Cdet/Cz (about 14), so IN must stay within a few tens of millivolts.

The edge back was capped near 6 uA by the NMOS gate drive. GN is the source of XM10, whose current the class-AB copy drives towards zero when the PMOS turns off, so GN creeps up at a rate that falls as it rises. With the 20.6 kOhm source resistor the NMOS X device needs GN 0.35 V above standby for 15 uA, which took microseconds.

Three changes went in, each recorded with the step testbench extended in a development deck (rise and fall overshoot, worst over the corners run):

| attempt | corners run | rise | fall | result |
|---|---|---|---|---|
| VCP follows GP, T load 8.4 kOhm | tt_027C_1v80, ss_n20C_1v62 | 7.3 % | 29.1 % | the rise is fixed, the fall still waits for GN |
| 0.8 pF from T to VBN in place of the VBN bypass, T load 3.1 kOhm | all five | 8.5 % | 26.0 % | GN follows T on the edge, but T can rise only 0.2 V above standby |
| 2 uA pull-up into GN with a five-unit GN sink, 0.58 pF from T to VBN, smaller PMOS bypass (kept) | all five | 3.9 % | 25.7 % | 15.1 to 19.1 % at tt and the slow corners, 24.7 and 25.7 % at the fast ones |

At the fast corners the NMOS X device now reaches 15 uA within 30 ns, but the buffer's NMOS output sinks at most 31 uA into the 10 pF and 20 kOhm load at ff_n20C_1v98. Z falls 0.3 V below OUT, reaches 0.15 V (below the buffer's input range) and OUT keeps falling after Z has turned, to 0.34 V. A larger pull-up (3 and 4 uA) moves the fast corners by less than 4 points, and halving the NMOS source resistors made them worse. The remaining fall overshoot at the fast corners is set by the buffer's sink current.

## GN sink built with a different finger count

The GN sink of the class-AB copy was one device of 8 um in two fingers, mirrored from a 1 um diode. It sank 16 uA where 8 uA was meant, so XM10 ran at twice its intended current. The sink is now ten repeated units of the diode, and XM10 carries 11 uA at standby with the 2 uA pull-up. The supply current at tt_027C_1v80 is 186.9 uA against 190.8 uA before.

## T0 chain current

The T0 chain (XM1 to XM4, 20 uA) looks oversized for holding T0 alone, but with the T load cut to 3.1 kOhm its own 14 kOhm is most of the load at T. A 15 uA chain with the series resistor removed put 21 kOhm on T and dropped the follower margin at ff_085C_1v98 from 58.6 to 46.6 degrees, so the chain stays at 20 uA. Its PB-derived current noise now reaches T nearly whole, which raised the input noise at tt_027C_1v80 from 1.09 to 1.24 nA. A 25 kOhm T load would take it back to 0.97 nA, at the cost of the follower margin.
