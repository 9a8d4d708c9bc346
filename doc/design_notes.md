# Design notes

These notes record the design failures met while the first cut of the SKIPT core was built, each with its cause and the fix that went in. The figures come from development runs of the schematic in ngspice with the kit's combined models at the process corners named, with nominal resistor and capacitor corners and a stand-in for parts still being designed, unless a note names a testbench. Those development decks are not kept, so treat their figures as the reason for a choice, not as results. Results are in the README, each with the command that made it.

## Follower input pair transconductance

The plan expected 1.1 mS from a P pair carrying 40 uA a side. The kit's pfet_01v8 in weak inversion gives only about 17 to 20 per volt of gm/ID (slope factor near 2.2), so 40 uA gives 0.61 mS at tt and 0.77 mS at ss_n20C, whatever the width between 400 um and 1600 um. A pair with 1.1 mS would need about 130 uA of tail current and the supply current would pass 200 uA.

The fix is structural. Both X-device gates are driven through followers with their own current (a deep n-well NMOS follower for the PMOS gate, an NMOS follower from a fixed gate voltage for the NMOS gate), so the pair only drives the small node T (about 56 fF). The gain A_G then comes from the resistor at T rather than from the pair's transconductance.

## Monticelli floating pair does not fit at 1.62 V

A floating PMOS and NMOS between the gate drives failed at ss_n20C_1v62. The PMOS gate sits at 0.61 V there, so a floating PMOS with its source on that node would need its own gate at about -0.35 V. An NMOS source follower lifted the drive node by one VGS, but with its body at VSS the body effect put T at 1.93 V at ff_085C_1v98, leaving the node's current source no headroom. The follower was moved into its own deep n-well with its body tied to its source, which holds T at 1.77 V there.

With both gates buffered, a Monticelli pair between the two buffer inputs would need an NMOS gate three VGS above VSS. That stack measured 1.75 V at tt, so it does not fit either.

## Floating pair loaded the gain node with the NMOS gates

With the floating pair between T and the NMOS gate, the pair's currents that charge the NMOS gates (0.37 pF) come from T. The gate capacitance appeared at T, which put the T pole near 6 MHz and left the follower loop with 10 to 16 degrees of margin.

The class-AB control was rebuilt as a current copy. A half-size PMOS copy of the PMOS X device feeds an NMOS mirror that sinks four times the PMOS current from the NMOS gate node. That node is the source of an NMOS follower whose gate sits at VBN, the sum of two gate-source voltages taken from copies of the NMOS X device and of the follower at their standby densities. The NMOS translinear loop referred to VSS therefore fixes the product of the two X currents, and the follower loop forces them equal at standby. Standby measured 1.75 to 2.28 uA over the five process corners, against 2 uA designed.

## Bypass capacitors wired as transistors

The first MOS bypass capacitors were written with the node on the drain and VSS on the gate, so they were off transistors rather than capacitors. The T0 node was not bypassed, and the follower loop showed a resonance near 11 MHz. Every MOS capacitor now has the bypassed node on its gate.

## Follower mirror offset

The NMOS mirror under the P pair ran its output device at 0.27 V against 0.6 V on its diode, so it sank 1.8 uA less than the diode and X sat 11 mV below the reference at tt. Stacking a matched diode on the mirror input to lift the output node took the XS-side pair device out of saturation at ss_085C_1v62, and the loop lost its operating point there. The fold cascode's gate is now biased by its own replica stack (a copy of the mirror diode under a copy of the cascode, with a matching degeneration resistor), so the output node sits at the diode voltage. The dark offset at X fell to under 1 mV at all five process corners.

## Standby level node impedance

The resistor that sets the follower gain returns to T0, a replica of the standby level of T. The replica chain has about 30 kOhm behind it, which with a 4 pF bypass made a pole and zero pair around 1 MHz that cost 9 degrees at the follower crossover. The bypass was raised to 16 pF of NMOS gate capacitance (two devices of 48 um by 20 um).

## Input noise from the follower mirror

The first whole-circuit .noise read 1.41 nA at tt against the 1.5 nA limit. Apart from the X devices and their replicas, the largest terms were the two 40 uA mirror devices under the P pair (0.49 nA each, flicker). A 5 kOhm degeneration resistor under each cut them to 0.1 nA, but raised the mirror pole enough to cost 5 degrees of follower margin. The resistors were set to 2.5 kOhm, which gives 1.23 nA at tt and costs 2 degrees.

## Follower margin over temperature

The follower loop's crossover moved from 6 MHz at ss_085C_1v62 to 11 MHz at ff_n20C_1v98, because every weak-inversion transconductance rises as the thermal voltage falls. The parasitic poles at T and at the two gates stay put, so the margin fell to 44 degrees at ff_n20C. Lowering the gain resistor raised the margin there but took the transimpedance loop below 55 degrees at ss_085C_1v62. An 8 kOhm resistor in series with Cz adds a zero near 10 MHz to the transimpedance loop, which gave that loop enough margin to lower the gain resistor to 18 kOhm. The X-node pole is then 6.1 MHz at tt (rx 1.3 kOhm), below the plan's 15 MHz, and the gate-node transfers have their poles at 35 to 43 MHz.
