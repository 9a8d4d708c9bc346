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

## Buffer standby under mismatch

The first buffer set its standby with a translinear loop of small weak-inversion units, and in the 30-sample run of the review testbench at tt the PMOS output read 7.3 to 31.0 uA. A sensitivity deck (1 mV on each gate in turn, weighted by the kit's mismatch sigma) put 24 % of sigma on the summed output current from the buffer's own devices. The largest terms were the single 0.5 x 1 um sink that feeds the PMOS bias master, the single stack bottom unit, the master and the two stack top units. The review figure also scaled one output unit by the count, so it carried that unit's own mismatch (about 12 % for a PMOS unit) on top of the stage's. The review testbench now sums every unit.

A resistor under a common source of the NMOS output units, matched by ten segments under the stack bottom, made the standby a fixed multiple of the stack current. That cut the buffer's own share to 6 %, but the loop then passed IBUF, which comes from the bias block, to the standby one to one, and the 30-sample run still gave 3 sigma of 28 % of the mean. The stack resistor was dropped and the stack made denser than the output side instead, so the loop places a difference of gate-source voltages across the output resistor and the standby is that drop over the resistor. IBUF now moves the standby by 0.4 of its own error. The standby follows T/R over the corners (12.0 uA at ss_n20C_1v62 to 17.2 uA at ff_085C_1v98 in the review testbench).

The degeneration also cut the NMOS path's share of the buffer loop gain, which lowered the buffer crossover at dark from 19.8 to 16.9 MHz at tt and took 1.8 degrees from the transimpedance margin at ff_085C_1v98 (loop testbench). The fixed 1 uA in the control device was removed and the PMOS drive copy raised to three units, so the copy carries the whole control current, and an eleventh tail unit was added. Together they restored the transimpedance margin to within 0.7 degrees of the earlier design at every corner.

The 30-sample loop run at ff_n20C_1v98 still reached 54.7 degrees at the buffer's own crossover in one sample. A gain-sensitivity deck (buffer loop at 30 MHz with Z held, 1 mV on each gate) traced 1 dB of loop-gain sigma to the single drive-copy unit on the sum node, whose current sets the gain from sum to OUT. It is now two series pairs of output units, and the PMOS gate has six followers instead of four. The changes tried are listed below, each on top of the kept changes above it. The figures are the lowest margin at the buffer's own crossover in a development run of 80 seeds at ff_n20C_1v98, and its nominal value at tt.

| change tried | lowest of 80 seeds | nominal at tt | kept |
|---|---|---|---|
| none (single drive copy, four followers) | 44.9 deg | 67.1 deg | |
| followers of 2 x 1 um instead of 1 x 0.5 um | 9.9 deg (30 seeds) | 57.0 deg | no |
| drive copy as two series pairs | 49.7 deg | 69.0 deg | yes |
| summing mirrors of 2 x 1 um | 49.9 deg (30 seeds) | 65.8 deg | no |
| four copy followers instead of two | 44.4 deg (30 seeds) | 66.7 deg | no |
| six PMOS gate followers | 54.8 deg | 71.6 deg | yes |
| standby lowered to 14.3 uA (resistor l 7 instead of 5) | 57.2 deg | 69.7 deg | yes |

The seeds of these runs are not the samples of the signoff run, because every netlist change reorders the random draws. In the 30-sample signoff run at ff_n20C_1v98 the lowest pm_buffer is now 56.0 degrees, and it comes from the crossing near 2 MHz that follows the transimpedance loop, not from the buffer's own crossover.

## Follower margin at the hot corners

After the X-stage repairs the follower loop reads 58.6 degrees at ff_085C_1v98 and 53.2 degrees at the crossing of slow transistors with low passives at 85 C (ss_085C_1v62_rlow in make crossings), against 67 degrees at tt. Low passives raise the transimpedance crossover (Rf 12 % and Cz 8.5 % low), so the follower loop, whose gain below that crossover rises as a double integrator, has less room above it, and at 85 C the weak-inversion transconductance falls. A development deck that opened the transimpedance loop showed the follower loop crossing at 2.7 to 3.5 MHz with 97 to 110 degrees of margin, so the loss is the interaction term, together with the poles at T and the gate nodes (32 to 42 MHz in the review testbench) that the higher crossover meets. Each change below was run with the loop testbench (`signoff sim` on signoff/crossings/skipt_crossings.toml with the loop bench) at tt_027C_1v80, ss_n20C_1v62, ff_085C_1v98 and ss_085C_1v62_rlow:

| attempt | follower margin at ff_085C_1v98 and ss_085C_1v62_rlow (deg) | transimpedance margin at the same corners (deg) | result |
|---|---|---|---|
| none (the repaired X stage) | 58.6, 53.2 | 62.0, 56.3 | |
| T load 2.5 kOhm, then 4.1 kOhm | 58.9, 53.3 and 57.8, 52.9 | 61.7, 56.0 and 62.6, 56.9 | flat, the margin does not follow the follower gain |
| NMOS bypass 1.6 pF, then 3.7 pF | 58.0, 51.0 and 55.3, 52.0 | 59.6, 54.1 and 64.4, 58.6 | trades one loop against the other |
| T-to-VBN capacitor driven from GP | 56.7, 52.4 | 63.3, 57.5 | worse, and the rise overshoots 10 to 17 % |

Before the repairs the same pattern held for Rz (8, 12 and 18 kOhm), the follower tail current (80 % and 125 %) and the mirror size under the P pair. None of them moves the follower margin by more than 2 degrees without costing as much elsewhere. The margin needs the poles at T and at the gate nodes moved up, which takes more current in the follower and the gate followers than the 200 uA budget leaves, so the 60 degree aim for extraction and the crossing stand in signoff/pending.

## Where the supply current goes

The power testbench (`signoff sim signoff/skipt.toml power --schematic --corner tt_027C_1v80`, as `make review` runs it) runs a copy of the amplifier with each block on its own supply ammeter and prints the branch currents below, on the schematic at tt. The amplifier's own current is what the supply gives less the metered copy, and its rest_ua figure, the difference of the two, reads zero.

| block | current (uA) | where it goes |
|---|---|---|
| bias input | 5.1 | the bench's IBIAS with its 10 MOhm source resistance, drawn from the same supply |
| bias block | 7.9 | the PB, PBT and VCN lines and the buffer's IBUF |
| follower | 85.8 | P pair tail 73.8, T source 9.4, VCF stack and the N pair's XS side 2.6 |
| X stage | 48.2 | T0 chain 21.9, GP follower 8.1, GN follower 11.1, PMOS X device 2.4, class-AB copy, VBN line and GN pull-up 4.7 |
| Z mirrors | 2.4 | PMOS replica |
| buffer | 46.5 | output standby 14.4, input tails, steering, followers and their bias 32.1 |
| total | 196.0 | 4.0 uA under the specification's 200 uA, equal to the idd row on the schematic |

The P pair tail is the follower's speed, and the T0 chain is most of the load at T (see T0 chain current), so neither can be cut without losing follower margin. The current recovered so far came from the GN sink, which sank twice its intended current, the VCP diode, which is gone, and the buffer, whose standby is now set across a resistor (19.0 uA before, 14.4 uA now). The buffer's input tail was later doubled to hold its margin under mismatch on the extracted core (see Buffer margin under mismatch on the extracted core), which added 11 uA, and the extracted core reads 197.7 uA in the idd row of `signoff run signoff/skipt.toml`.

## Drawing the core

The core is drawn by layout/skipt_core.py, one function a block in rows, with the supplies and bias lines in a channel on the left and each signal net on its own trunk over the rows next to its devices. Three faults of the first drawing were found by LVS and the extracted step testbench.

- Devices cut into narrower fingers than the schematic's total width fell into another model bin, so the mirrors copied wrongly and the extracted core sat 20 mV off the reference in the dark. Every finger now stays in its schematic device's bin.
- A long resistor split into series pieces gained the resistance of every extra contact head (XR14 read 46 % high). Each resistor is now one device, folded where it is long, with the leg lengths set so that the extraction reads its exact l.
- The extraction gave all of the VDD tap diffusion inside one deep n-well island to a dummy there, which put a 145 um2 junction on pgate. Dummies inside the islands are now tied only to the body, and no dummy shares a column with a signal net.

The first drawing had 2190 fF of wiring and lost 6 to 15 degrees of buffer margin. Moving every signal net off the long channel cut it to 1657 fF and, for example, sum from 15.9 to 6.7 fF and T from 38.7 to 17.9 fF. With every wiring capacitor taken out of the extracted netlist, the loop testbench at tt returns to the schematic's margins, so the loss is wiring. The buffer loop loses about 0.7 degrees per fF on sum, and the follower loop 0.01 to 0.03 degrees per fF on each of many X-stage and follower nets.

Every row of signoff/skipt.toml is now judged on the extracted core (capacitance only), so the estimated wire loads of the schematic were removed. The table compares the extracted core in `signoff run signoff/skipt.toml` with the schematic in `signoff sim signoff/skipt.toml dc step ac loop thd noise idd startup settle headroom --schematic --samples 0` at the same five corners, both with the buffer of the next section.

| corner | pm, schematic and extracted (deg) | pm_follower (deg) | pm_buffer (deg) | bw (MHz) |
|---|---|---|---|---|
| tt_027C_1v80 | 67.8, 67.2 | 67.4, 64.0 | 73.3, 71.5 | 3.34, 3.37 |
| ss_n20C_1v62 | 72.1, 71.9 | 73.9, 70.3 | 72.2, 69.7 | 2.55, 2.55 |
| ss_085C_1v62 | 68.5, 68.1 | 68.3, 64.9 | 74.9, 71.9 | 2.46, 2.46 |
| ff_n20C_1v98 | 66.6, 65.7 | 64.8, 61.4 | 72.5, 71.4 | 4.50, 4.56 |
| ff_085C_1v98 | 60.2, 59.2 | 58.9, 55.3 | 71.0, 69.7 | 4.68, 4.81 |

The transimpedance loop loses 0.2 to 1.0 degrees to the wiring, the follower loop 3.4 to 3.7 degrees and the buffer loop 1.1 to 3.1 degrees, and the bandwidth moves by less than 3 %. Every locked row that is built is met on the extracted core at every corner, but the follower loop keeps only 0.3 degrees at ff_085C_1v98. With the earlier buffer the buffer loop had lost 3.9 to 6.0 degrees, and the mismatch rows lost more than the nominal corners. In the first signoff run on the extracted core the worst of 30 samples read 56.1 degrees for the transimpedance loop at ff_085C_1v98 (met), 49.9 degrees for the follower loop there and 44.8 degrees for the buffer loop at ss_n20C_1v62, where the last schematic run had 55.2 degrees.

## Buffer margin under mismatch on the extracted core

On the extracted core the buffer margin at dark fell to 44.8 degrees in the worst of 30 samples at ss_n20C_1v62 (16 of 60 samples at tt and ss_n20C_1v62 under 55 degrees), and the margin fell with the buffer crossover, from 60 degrees near 18 MHz to 45 degrees near 31 MHz. A probe testbench on the schematic (operating point and buffer loop at 0 nA, 30 samples at ss_n20C_1v62) showed that the margin follows the ratio of the output current to the drive-copy current (correlation -0.89) more closely than the crossover (-0.76) or the input pair's transconductance (-0.37). That ratio read 25 to 46 (sigma 14 %) about a nominal 35. Most of its spread is the offset between the pgatecopy and pgate followers (sigma 5.9 mV, 11 % of the output current), and the rest comes from the drive-copy units. The drive copy carried only 0.35 uA, and its transconductance sets both the gain from sum to OUT and the pole at sum. A low copy current raises the crossover and lowers that pole at once, so the margin moved by about 22 degrees per unit of log ratio.

The drive copy now carries twice the current (four series pairs of output units), and the input tail is doubled to 22 units, so the crossover stays near 23 MHz at ss_n20C_1v62 while the sum pole moves twice as far above it. The crossover still spreads (16.7 to 30.5 MHz), but the margin moves by about 9 degrees per unit of log ratio. The cost is 11 uA of supply current, because the steered N tail copies the P tail. The redrawn buffer brings the core's wiring to 1781 fF, and DRC and LVS pass in `signoff run signoff/skipt_core.toml`.

Development runs on the schematic (probe testbench, ss_n20C_1v62, buffer margin at dark):

| attempt | nominal (deg) | worst of 30 (deg) | sigma (deg) |
|---|---|---|---|
| as drawn | 62.4 | 55.0 | 3.5 |
| drive copy and class-AB copy on pgate, copy followers removed | 64.0 | 56.7 | 2.7 |
| drive copy on pgate, class-AB copy on pgatecopy | 64.5 | 54.8 | 3.2 |
| as the second, drive copy of 3 by 3 units | 65.7 | 3.5 | 24.8 |
| as the second, drive copy of 4 by 4 units | 29.9 | not run | |
| drive copy of three series pairs, 16 tail units | 68.6 | 64.9 | 2.1 |
| drive copy of four series pairs, 22 tail units (kept) | 72.3 | 67.2 | 1.9 |

Moving the drive copy onto pgate removed the follower offset, but the copy then closed a local loop through the pgate pole, which rang near 50 MHz once the copy had 9 or 16 units. The three-pair variant would cost about half the current, but it was not run on the extracted core.

In `signoff run signoff/skipt.toml` on the extracted core the buffer margin now reads 64.0 degrees in the worst of 30 samples at ss_n20C_1v62 and 68.6 degrees at tt, against 44.8 and 51.4 before. The transimpedance margin reads 55.3 degrees in the worst sample at ff_085C_1v98 (56.1 before), the follower margin there is unchanged at 49.8 degrees, and idd reads 197.7 uA at tt against 186.7 before.

## Model of the X node

The first model took Zx as rx with one follower pole and the X-node capacitance, and its bandwidth read 9 to 32 % above the transistors' over the five corners. The opened-loop run showed why. Zx falls from rx to about rx/2.5 between 0.3 and 5 MHz, because the 2.5 pF across the X devices' source resistors bypasses them there, so the X stage is stiffer than rx at the loop's crossover. With that shelf and two follower poles the model read 6.6 to 9.2 % low, and a second-order follower (its frequency and Q) in place of the two poles brought it within 3 %. The opened loop first left OUT without the load of Rf, so even the measured parts recombined without a fit read 1.6 to 2.7 % high. An AC copy of Rf on OUT fixed that. The model now agrees within 0.23 to 2.92 % (`make ppg`, five corners, extracted core), and model/README.md tables each attempt.

## Detector capacitance

The capacitance plot (`make plots`, extracted core at 12.5 uA) showed the response peaking near 19 MHz when the detector is below 10 pF, 9.2 dB at 7.5 pF at tt. Running the loop testbench with the detector set by `--at cdet=...` (the margins plot) traced it to the follower loop, whose margin falls from 64 deg at 20 pF to 29 deg at 10 pF at tt. The detector is the follower's load, and a smaller one raises the follower crossover (6.2 MHz at 20 pF and 13.6 MHz at 10 pF at tt in the dark, in development runs of the same testbench) towards the poles at T and the gate nodes, which the review testbench puts at 32 to 42 MHz. A larger detector costs the transimpedance loop instead, through the factor (1 + s Cd Rf) of its feedback, and at ff_085C_1v98 that loop reads 55.6 deg at 25 pF and 45.1 deg at 50 pF. Every loop holds 55 deg at every corner only from 20 to 25 pF, and 45 deg from 15 to 50 pF. The specification's detector is 20 pF, so every row is met, but the window is narrow. The datasheet gives the range, and it stands in signoff/pending.

## Serial clock edges counted twice in ngspice

With the input adc_bridge at in_low 0.3 VDD and in_high 0.7 VDD, the control logic inside ngspice refused every frame, and each readback word held only the error flag (0x8000). An input between the two thresholds is x in the digital domain, and Icarus takes both 0 to x and x to 1 as rising edges, so each SCLK edge was counted twice and every frame came to 32 edges. The input bridge (bench/control.spice) now has one threshold, in_low and in_high both at VDD/2, and every frame of the modes testbench reads back and sets the outputs as the frame table gives.

## Second gain

The second gain (spice/skipt_gain.spice) puts Rf_b, nine 30 kOhm segments of res_high_po at w 0.35 um, from RM to IN, and an NMOS switch from RM to IN at the X end. GAIN drives one local inverter whose output is the switch gate, so GAIN low, its reset level, closes the switch and gives the 30 kOhm gain (G0). Rf's six segments were shortened from 20.5 to 20.48 um, 27.7 Ohm together at tt, so that Rf and the closed switch make 29.998 kOhm at tt and step_tt still reads 0.750 V on the schematic. The figures below come from a development deck on the schematic (10 uA through the closed switch with both ends near 0.5 V, and a 1 MHz source on the network with both ends tied).

| corner | switch on-resistance (Ohm) | Rf with the switch (kOhm) | G0 network at IN (fF) |
|---|---|---|---|
| tt_027C_1v80 | 30.7 | 29.998 | 101 |
| ss_n20C_1v62 | 49.1 | 33.201 | 105 |
| ss_085C_1v62 | 58.1 | 34.979 | 105 |
| ff_n20C_1v98 | 14.3 | 25.266 | 95 |
| ff_085C_1v98 | 27.5 | 26.625 | 95 |

The switch's gate and junctions are most of the 100 fF, and Rf_b's own model capacitance is 8 to 12 fF. The open switch with 1.05 V across it leaks under 10 pA at every corner, which is mostly the simulator's gmin.

The step testbench's copy of Rf is a copy of skipt_rf, which no longer holds the switch. The gain row therefore compares the step with the shortened Rf alone and counts the switch as gain error. It reads 0.036 to 0.118 % on the schematic over the five corners, where it read -0.127 to -0.021 % before.

The G1 figures come from `signoff sim signoff/skipt.toml dc_g1 loop_g1 --schematic --samples 0` at the five corners. The dc_g1 gain error is the step from dark to 2.5 uA against 2.5 uA times the copies of Rf and Rf_b (r_g1), and its line is fitted over 0 to 2.5 uA with a full scale of 0.75 V. The dark output in G1 carries the detector shunt's 50 nA times 300 kOhm.

| corner | r_g1 (kOhm) | gain error (%) | inl (% FS) | least slope (kOhm) | dark (mV) | pm, pm_x, pm_o (deg) |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 299.97 | -0.201 | 0.0034 | 299.2 | 13.0 | 82.9, 97.4, 80.1 |
| ss_n20C_1v62 | 324.37 | -0.218 | 0.029 | 321.8 | 13.5 | 84.0, 100.1, 77.3 |
| ss_085C_1v62 | 342.01 | -0.674 | 0.419 | 311.4 | 16.0 | 83.9, 95.1, 83.0 |
| ff_n20C_1v98 | 258.58 | -0.189 | 0.0034 | 258.0 | 10.1 | 82.1, 98.0, 79.4 |
| ff_085C_1v98 | 272.64 | -0.242 | 0.0061 | 271.8 | 11.8 | 81.4, 93.5, 82.7 |

On the extracted core dc_g1 reads -0.673 % and 0.415 % at ss_085C_1v62, and loop_g1 reads 81.6 deg at ff_085C_1v98. At the crossing of fast transistors with high passives at 85 C and 1.62 V (ff_085C_1v62_rhigh in signoff/crossings/skipt_crossings.toml, extracted core) dc_g1 reads -2.00 % and an inl of 1.68 %, which misses the 0.5 % that the G1 sweep is held to. The slow crossing with low passives (ss_085C_1v62_rlow) reads -0.36 % and 0.011 %. The cause is the Z node's transresistance at the top of the swing (next section).

## G0 switch on-resistance at the slow corner

A switch of W/L 200 at the shortest length (30 by 0.15 um) read 65 Ohm at ss_n20C_1v62 against the 60 Ohm that the gain error allows, because at 0.15 um the channel no longer scales with L. Longer devices meet 60 Ohm at W/L 200 (54.5 Ohm at 50 by 0.25 um, 47.9 Ohm at 70 by 0.35 um), but the gate capacitance at IN grows with the square of the length, from 30 fF at 30 by 0.15 um to 176 fF at 70 by 0.35 um. The switch is 40 by 0.15 um in four fingers (W/L 267), which reads 49.1 Ohm at ss_n20C_1v62 with 40 fF of gate.

## Z-node transresistance at the top of the swing

In G1 the error current of the Z node flows through 300 kOhm, so the Z node's DC transresistance sets the gain error and the line fit. The dc_g1 testbench prints zt_min_mohm, the least ratio of the change of Z to the change of the X current between neighbouring points of the sweep, up to OUT = 1.40 V. The X current is taken as the photocurrent plus the detector shunt's current less the current that an ammeter at FB reads in Rf, and the deck runs with tight tolerances because that difference is a few nA of several uA. The figure must be 35 MOhm or more at every corner. On the schematic it reads 106, 3.1, 1.7, 120 and 89 MOhm at tt_027C_1v80, ss_n20C_1v62, ss_085C_1v62, ff_n20C_1v98 and ff_085C_1v98, and 1.17 MOhm on the extracted core at ss_085C_1v62.

At OUT = 1.40 V in G1 at ss_085C_1v62, Z sits at 1.44 V, because the buffer needs 38 mV at its input to source the 48 uA of its load. That leaves 181 mV from VDD for the replica's source resistor (54 mV), XM1 (102 mV) and XM2 (31 mV). A development deck of the replica stack alone (source resistor, XM1 with its gate set by a matched diode at 2.6 uA, XM2 with its gate a fixed step below, drain swept) shows that 35 MOhm needs 303 mV from VDD at ss_085C_1v62 and 263 mV at ss_n20C_1v62, with the best step between the gates (0.19 to 0.22 V). The best sizing tried, a source resistor of half the value with XM2 60 um wide, still needs 272 and 238 mV. Z must therefore sit 90 to 120 mV lower against OUT at the top of the swing, which the X stage and the Z mirrors cannot give by their sizes.

Three repairs were tried on the schematic. Each Zt figure comes from the G1 sweep as dc_g1 takes it, in a development deck, and each margin from the loop testbench at ff_085C_1v98, where the extracted core keeps only 0.34 deg of follower margin over the 55 deg row.

| attempt | least Zt up to 1.40 V (MOhm) | pm and pm_follower at ff_085C_1v98 (deg) | result |
|---|---|---|---|
| none (kept) | 1.7 at ss_085C_1v62, 3.1 at ss_n20C_1v62 | 60.13, 58.91 | |
| 1: XM16 and XM2 60 um wide, VCP step cut to 0.12 V (XR6 14 um) | 1.9 at ss_085C_1v62, 4.3 at ss_n20C_1v62 | 59.73, 57.57 | XM1 falls to 97 mV, so the x_pmos_headroom row would be missed |
| 2: buffer N pair with the OS device 0.75 um wide against 6 um, so Z sits below OUT above the hand-over | 82 or more at all five corners | 46.95, 40.99 | Z moves 120 mV against OUT across the hand-over, which raises the buffer's gain from Z to OUT to about 1.6 there |
| 3: both pairs in a ratio of 6 (P pair Z side 2 by 1.665 um against 12 by 1.665 um, N pair OS side 1 um against 6 um) and the VCN diode 1 by 6 um instead of 1 by 12 um | 61 or more at all five corners | 59.77, 55.90 | the follower margin falls 3 deg, which the extracted core cannot give |

In the third attempt Z sits 80 to 130 mV below OUT from dark to full scale, and the lower VCN keeps the NMOS replica and its cascode saturated at the bottom. The follower margin falls for two reasons. The N pair now works only from a higher OUT, so the buffer's transconductance dips between about 0.6 and 0.9 V, and the lower VCN takes drain voltage from the NMOS X device (VCN alone costs 0.45 deg of follower margin and 0.3 deg of transimpedance margin). Milder ratios with 5 um P units and the N tail doubled reach only 26 MOhm at ss_085C_1v62 and still lose 0.9 deg of follower margin (58.03 deg at 9 uA in a finer level sweep). A longer Rz buys transimpedance margin without costing follower margin (61.18 deg and 58.90 deg at 9 kOhm), but nothing tried buys follower margin back: PMOS bypass capacitors 6 or 10 um wide instead of 8 um read 58.11 and 58.65 deg.

The core is therefore kept as it was, and the Z node's transresistance at the top of the swing stays short of 35 MOhm at the slow corners. The G1 rows still hold at the five corners, but not at the fast crossing with high passives. A repair needs a downward step of Z against OUT of about 110 mV that keeps the buffer's transconductance through its hand-over, together with follower margin found elsewhere, which the poles at T and at the gate nodes only give for more current than the budget leaves.

## Ambient DAC reference and its noise

The DAC (spice/skipt_dac.spice) takes its reference from the IBIAS pin. A chain of four 32.5 kOhm segments of res_high_po lifts the pin 0.65 V above the core's bias diode (XM0 in skipt_bias, whose gate and drain are NB), and a copy of eight XM0 units with two of those segments in parallel in its source carries 40 uA. The copy therefore sees the same drop in its source as the pin does and is eight times the pin current at any resistor corner. The 40 uA runs in 25 PMOS sources, each of the units' size with 0.3 V on its source resistor, and their gate line G is held by an NMOS follower from the copy's drain. The chain sits in skipt_dac, between the product's IBIAS pin and the core's, so the drawn core was not changed.

The figures below come from `signoff sim signoff/skipt.toml dac dac_noise --corner CORNER --samples 0` at the five corners, with the DAC on its schematic and a copy of XM0 as the bias diode.

| corner | full scale (uA) | error against 255 IBIAS/50 (%) | DNL (LSB) | least step (LSB) | leakage off (nA) | reference on (uA) | capacitance at IN, off and full code (fF) |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 25.75 | -0.15 | 0.029 | 0.972 | 0.047 | 52.8 | 6.5, 139 |
| ss_n20C_1v62 | 25.41 | -0.91 | 0.046 | 0.969 | 0.034 | 51.0 | 7.0, 160 |
| ss_085C_1v62 | 25.55 | -0.41 | 0.031 | 0.969 | 0.124 | 51.9 | 7.1, 159 |
| ff_n20C_1v98 | 25.97 | 0.18 | 0.045 | 0.966 | 0.053 | 53.8 | 5.8, 128 |
| ff_085C_1v98 | 26.11 | 0.64 | 0.042 | 0.958 | 0.138 | 54.3 | 5.9, 130 |

The current noise of the DAC at full code, 10 Hz to 100 kHz, reads 1.08 nA at tt_027C_1v80, 0.95 nA at ss_n20C_1v62 and 1.03 nA at ss_085C_1v62 (dac_noise), against the 0.9 nA that the noise row leaves above the amplifier's own 1.24 nA. The noise testbench with the DAC at full code taking 25.5 uA of ambient (noise_dac, extracted core) reads 1.65, 1.54 and 1.55 nA at the same corners, so the project's 1.5 nA row is missed. Per device at tt (a development copy of dac_noise that prints the integrated contributions), the bias diode gives 0.75 nA, mostly flicker, the four pin resistor segments 0.52 nA together, the eight copy devices 0.27 nA and the copy's source resistors 0.19 nA. The 15 units' own resistors give 0.08 nA each.

Every unit copies the relative noise of the copy, and the copy turns the noise voltage of the bias diode and of the pin resistor into current through its 16 kOhm source resistor. Both terms therefore fall only with a larger drop (0.65 V, which the copy's drain and the follower leave no room to raise at ss_n20C_1v62) or with a quieter diode. Three changes were tried in the development copy of dac_noise at tt_027C_1v80.

| attempt | DAC noise (nA) | input noise, root sum with 1.24 nA (nA) | result |
|---|---|---|---|
| none (kept) | 1.086 | 1.65 (noise_dac) | |
| 1: 20 pF across the pin resistor chain | 1.037 | 1.62 | the resistor noise falls only above about 60 kHz, and the diode's flicker stays |
| 2: bias diode at four times the area and the same W/L (two series pairs of 20 by 1 um in parallel) | 0.878 | 1.52 | |
| 3: both | 0.816 | 1.48 | meets at tt_027C_1v80 by 0.02 nA, the slow corners not run, and the diode is the core's XM0 |

The diode that sets the floor is XM0 in the drawn core, and the core's mirrors on NB were sized against it, so its area changes only when the DAC is drawn into the core and every row is judged there again. Until then the design is kept as it is and noise_dac stays in signoff/pending with 1.65 nA at tt_027C_1v80.

## Operating point of the off DAC

With the DAC in the netlist and DACEN low, the G1 sweep (dc_g1, which runs at reltol 1e-6 and vntol 1e-9) failed Newton, gmin stepping and source stepping at most of its points and fell back to a transient operating point at each, so one corner took over 30 minutes and the tt sweep came out wrong (gain error -105 %). With DACEN low every unit's source and cascode are off, so the nodes between them are held only by leakage, and the copy's source sat behind the open enable switch. XMSD now holds the copy's source at VSS while the DAC is off, and dc_g1 adds a 1 TOhm shunt at every node (rshunt). The sweep then takes 3.7 minutes at tt_027C_1v80 and reads a Z transresistance of 104.1 MOhm, against 105.2 MOhm without the DAC in a development copy of the deck. The looser testbenches converge without the shunt.
