Design review
=============

The design plan (the SKIPT architecture) was reviewed before design by reviewers who had no part in it, working concrete cases at the worst corner. A second reading of the plan later added three cases (S1 to S3). The table keeps each finding, how the design answers it, and the testbench or run that shows it. A finding whose part is not built yet says so. The figures that close a finding are in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Shown by
   * - R1
     - Flicker of the X devices and their replicas at 4 uA each, 16 to 40 um2, gives 1.8 to 2.8 nA at the input against 1.5 nA.
     - fatal
     - Standby of 2 uA per device with the NMOS devices at 50 um2 and the PMOS devices at 25 um2, each with 20.6 kOhm under its source. The xnoise testbench (one device of each type at 2 uA) gives 0.67 nA (nfet) and 0.32 nA (pfet) of drain noise from 10 Hz to 100 kHz at tt, 1.05 nA for the four devices together, which corrects the plan's 0.8 nA flicker line upward. The 40 uA mirror under the follower pair was degenerated after the whole-circuit run showed it at 0.5 nA a device. The noise row reads 0.95 to 1.14 nA.
     - noise row at tt, ss_n20C and ss_085C; the xnoise testbench
   * - R2
     - The follower loop gain at XS is multiplied by (1 + Zt B/Rf), which leaves 35 to 45 degrees with the planned poles.
     - fatal
     - The gate nodes are buffered so that the gain node T is light, an 8 kOhm resistor in series with Cz adds a zero to the transimpedance loop, and 2.5 pF across the 20.6 kOhm source resistors of the X devices and replicas gives the follower loop a lead above 3 MHz. The row reads 56.8 to 77.1 degrees over the five corners. The design notes record the attempts, and the margin left for extraction is small.
     - pm_follower row at every corner, from the loop testbench
   * - R3
     - With two X-size devices on each gate and A_G of 10, a 18 MHz gate pole needs 570 uS of drive from a pair that gives 110 to 180 uS.
     - fatal
     - Neither gate is driven by the pair. A deep n-well NMOS follower drives the PMOS gates and an NMOS follower drives the NMOS gates, each with its own current. The review testbench gives a follower gain of 22 to 23 to T, rx of 1.6 to 1.7 kOhm from the degenerated X transconductance, an X pole of 4.7 to 4.9 MHz, below the plan's 15 MHz, and gate-node poles of 32 to 62 MHz.
     - review testbench (rx_ohm, x_pole_mhz, t_pole_mhz, gp_pole_mhz, gn_pole_mhz); idd row
   * - R4
     - At ff_085C_1v98 Rf and Cz are 12 % low and weak-inversion gm falls 16 %, leaving 52 to 56 degrees before extraction.
     - serious
     - Every loop figure is taken at all five corners, with the resistor and capacitor corners of the limits file.
     - pm, pm_follower and pm_buffer rows at every corner
   * - R5
     - At ss_085C_1v62 OUT reaches 1.38 V at full scale and the PMOS replica and its cascode get 0.24 V.
     - serious
     - The replica and cascode run in weak inversion at 2 uA. The dc sweep runs to 26 uA and the line is fitted over 0 to 25 uA.
     - inl and gain rows at every corner; dc testbench
   * - R6
     - At ss_n20C_1v62 the PMOS gate sits at or below the NMOS gate, so a floating device between the gates carries no control current.
     - serious
     - No device sits between the gates. The NMOS gate follower takes four times a copy of the PMOS X current, and an NMOS translinear loop referred to VSS sets the product of the two X currents. The buffer drives its NMOS output the same way. The review testbench gives an X standby of 1.86, 2.11 and 2.19 uA and a buffer standby of 14.8, 19.0 and 20.3 uA at ss_n20C_1v62, tt_027C_1v80 and ff_n20C_1v98.
     - review testbench (x_standby_p_ua, x_standby_n_ua, buffer standby) at every corner; idd and startup rows
   * - R7
     - At full scale the buffer's PMOS output carries 70 uA, its crossover rises and its margin falls to 27 to 54 degrees.
     - serious
     - The loop testbench takes every margin at several photocurrents from dark to 25 uA and prints the lowest.
     - pm_buffer and pm rows
   * - R8
     - A two-pole model misses the transistors' bandwidth by 17 to 40 %.
     - serious
     - Not built yet. The model and its testbench are on the pending list.
     - model_bw row (pending)
   * - R9
     - The locked configuration is of kind models, which runs no DRC or LVS.
     - serious
     - Not built yet. The drawn core and its configuration of kind analog are on the pending list.
     - signoff/skipt_core.toml (pending)
   * - R10
     - At REF = 0.5 V the N pair is not off, and its current moves with corner.
     - minor
     - Its transconductance is counted at every corner. Its Y-side drain folds into the P pair's summing node, so it adds to the follower gain. The review testbench gives 0.27, 1.20 and 0.64 uA for the pair at ss_n20C_1v62, tt_027C_1v80 and ff_n20C_1v98, against 74 uA in the P pair.
     - review testbench (npair_ua); pm_follower and offset rows
   * - R11
     - At ss_085C_1v62 the loop gain at 50 kHz is about 31 dB, so a buffer at -25 dBc gives -56 dBc.
     - minor
     - The buffer's own distortion was -55 to -57 dBc in its block runs, which are not kept. The thd row reads -66.7 dBc at ss_085C_1v62 and -79.6 dBc at best.
     - thd and thd_60 rows
   * - S1
     - The pair's signal current drives both gate nodes, so the load is twice the planned gate capacitance and the pair needs 2.2 to 2.8 mS.
     - serious
     - Held for the plan. The design drives neither gate from the pair (see R3), so the pair sees only the node T.
     - review testbench; pm_follower row
   * - S2
     - The folding nodes and the X cascodes cost 15 degrees at the follower crossover.
     - serious
     - Held for the plan. The fold cascode carries 9.4 uA and the X cascodes 2 uA, and their poles are inside every loop figure because the loop testbench breaks the real circuit. The follower margin is met with the lead of R2.
     - pm_follower row at every corner
   * - S3
     - Bandwidth and margin are judged only at dark and full scale, not where the buffer's input pairs hand over.
     - serious
     - Held for the plan. The ac and loop testbenches step the photocurrent from dark to 25 uA with close steps through 1.5 to 5 uA and print the lowest figure.
     - bw, pm, pm_follower and pm_buffer rows
