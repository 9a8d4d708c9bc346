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
     - Standby of 2 uA per device with the NMOS devices at 50 um2 and the PMOS devices at 25 um2, each with 20.6 kOhm under its source. The xnoise testbench (one device of each type at 2 uA) gives 0.67 nA (nfet) and 0.32 nA (pfet) of drain noise from 10 Hz to 100 kHz at tt, 1.05 nA for the four devices together, which corrects the plan's 0.8 nA flicker line upward. The 40 uA mirror under the follower pair was degenerated after the whole-circuit run showed it at 0.5 nA a device. The noise row read 0.95 to 1.14 nA, and 1.13 to 1.24 nA after the X-stage repairs (X8).
     - noise row at tt, ss_n20C and ss_085C; the xnoise testbench
   * - R2
     - The follower loop gain at XS is multiplied by (1 + Zt B/Rf), which leaves 35 to 45 degrees with the planned poles.
     - fatal
     - The gate nodes are buffered so that the gain node T is light, an 8 kOhm resistor in series with Cz adds a zero to the transimpedance loop, and 2.5 pF across the 20.6 kOhm source resistors of the X devices and replicas gives the follower loop a lead above 3 MHz. After the X-stage repairs of C1 and C2 the row reads 58.9 to 73.4 degrees over the five corners. The design notes record the attempts, and the margin left for extraction is small (C3).
     - pm_follower row at every corner, from the loop testbench
   * - R3
     - With two X-size devices on each gate and A_G of 10, a 18 MHz gate pole needs 570 uS of drive from a pair that gives 110 to 180 uS.
     - fatal
     - Neither gate is driven by the pair. A deep n-well NMOS follower drives the PMOS gates and an NMOS follower drives the NMOS gates, each with its own current. After the X-stage repairs the review testbench gives a follower gain of 9.7 to 10.2 to T, rx of 1.9 to 2.2 kOhm, an X pole of 3.6 to 4.2 MHz, below the plan's 15 MHz, and gate-node poles of 31 to 52 MHz at tt, ss_n20C_1v62 and ff_n20C_1v98.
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
     - No device sits between the gates. The NMOS gate follower takes four times a copy of the PMOS X current, and an NMOS translinear loop referred to VSS sets the product of the two X currents. The buffer drives its NMOS output the same way. The review testbench gives an X standby of 2.31, 2.43 and 2.59 uA and a buffer standby of 12.1, 14.4 and 15.0 uA at ss_n20C_1v62, tt_027C_1v80 and ff_n20C_1v98 (the buffer's standby is now set across a poly resistor, see B1 to B5).
     - review testbench (x_standby_p_ua, x_standby_n_ua, buffer standby) at every corner; idd and startup rows
   * - R7
     - At full scale the buffer's PMOS output carries 70 uA, its crossover rises and its margin falls to 27 to 54 degrees.
     - serious
     - The loop testbench takes every margin at several photocurrents from dark to 25 uA and prints the lowest.
     - pm_buffer and pm rows
   * - R8
     - A two-pole model misses the transistors' bandwidth by 17 to 40 %.
     - serious
     - The model takes Zx with the bypass shelf of the X devices' source resistors and a second-order follower, Zt with Rz and Cz, and a second-order buffer, each fitted at the corner to an opened-loop run of the extracted core. A first form with one follower pole missed by 9 to 32 %, as the case says. The model now agrees within 0.23 to 2.92 % at the five corners.
     - model_bw row at every corner (model command bench)
   * - R9
     - The locked configuration is of kind models, which runs no DRC or LVS.
     - serious
     - The core is drawn, and signoff/skipt_core.toml of kind analog checks its DRC and LVS and simulates its extracted netlist for the gain row at three corners. signoff/skipt.toml still judges its rows on the schematic, which stands in signoff/pending.
     - signoff/skipt_core.toml in CI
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

Cases from the first whole circuit
----------------------------------

Simulating the first whole circuit at every corner, with mismatch and with full-scale edges, gave seven more cases. The figures are from `signoff run signoff/skipt.toml` on the schematic unless a case names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Shown by
   * - C1
     - On a 0 to 25 uA edge of 10 ns at tt, OUT overshoots by 50 % of the step and by 31 % on the edge back, IN dips to 0.29 V and GP reaches 0 V.
     - serious
     - The fixed PMOS cascode gate capped the PMOS X current near 2.6 uA, and the NMOS gate crept up once the class-AB copy had turned its follower off. The cascode gates now follow GP, 0.2 V below it, a 2 uA source pulls GN up and 0.58 pF from T to VBN lets GN follow T on an edge. With the buffer of C5 the rise now overshoots 1.5 to 4.8 % and the fall 15.5 to 25.4 %, with IN no lower than 0.473 V. The fall misses 20 % at the two fast corners, where the buffer's NMOS output cannot sink enough to hold Z in its input range, and stands in signoff/pending.
     - overshoot_rise and overshoot_fall rows (step testbench) at every corner
   * - C2
     - The PMOS X device and its replica run at 10 to 35 mV from source to drain, because VCP is a plain diode.
     - serious
     - VCP is made from GP through a 25 kOhm resistor carrying the 8 uA GP sink. Both devices keep at least 104.9 mV from dark to 25 uA at the five corners on the extracted core. The crossings with low passives leave 92.8 and 94.3 mV, and fast transistors with high passives at 85 C and 1.62 V leave 98.1 mV, which stand in signoff/pending. The replica cascode is left 33 mV at full scale at ss_085C_1v62 (1.2 % of replica error, 0.9 mV at OUT).
     - x_pmos_headroom row (headroom testbench) at every corner; inl and gain rows
   * - C3
     - The margins left for extraction are thin (pm 57.9 deg, pm_follower 56.8 deg, bw 2.14 MHz at their worst corners).
     - serious
     - With the X devices saturated the T load was cut to 3.1 kOhm, and pm read 61.3 to 72.2 deg and bw 2.44 to 4.62 MHz on the schematic. The follower loop reached 58.9 deg at ff_085C_1v98, short of the 60 deg aim, after the attempts recorded in the design notes. The first drawn core lost up to 15 deg on the buffer loop to wiring, and with the signal nets moved off the long channel the extracted core loses 0.3 to 1.1 deg (pm), 3.4 to 3.9 deg (pm_follower) and 3.9 to 6.0 deg (pm_buffer). Every locked row is met on the extracted core, with 55.2 deg for the follower loop at ff_085C_1v98. The rows under mismatch that miss there stand in signoff/pending.
     - pm, pm_follower, pm_buffer and bw rows at every corner; the extracted core
   * - C4
     - The supply current reads 190.8 uA at tt, of which 20 uA is the T0 chain.
     - minor
     - The GN sink sank twice its intended current because of its finger count, and the VCP diode is gone, which gave 186.9 uA. The doubled buffer tail that holds the buffer margin under mismatch (C5) added 11 uA, and the extracted core reads 197.7 uA. The T0 chain is kept at 20 uA, because at the 3.1 kOhm T load its own resistance is most of the T load, and a 15 uA chain cost 12 deg of follower margin. The design notes table where each microampere goes.
     - idd row; power testbench
   * - C5
     - The standby currents come from translinear loops of small weak-inversion units, so 30 mismatch samples spread idd to 219 uA at 3 sigma and pull the follower margin under 55 deg at ff_085C_1v98.
     - serious
     - Rows hold idd at 3 sigma over 30 samples at tt and every loop margin in each of 30 samples at tt and at its worst corner. The buffer's standby is now set across a poly resistor (see B1 to B5), which holds its 3-sigma spread to 14 %. On the extracted core the buffer margin fell to 44.8 deg in the worst sample, because the drive copy on the summing node set both the gain and a pole there from 0.35 uA. With twice the copy current and twice the input tail it reads 64.0 deg at worst. The transimpedance margin is met in every sample (55.3 deg at worst). idd reads 216.5 uA at 3 sigma (mean 197.6 uA, sigma 6.3 uA) and the follower margin 49.8 deg in the worst sample at ff_085C_1v98, and those two stand in signoff/pending.
     - idd_mismatch, pm_mismatch, pm_follower_mismatch and pm_buffer_mismatch rows
   * - C6
     - The estimated wire loads are ideal capacitors inside skipt_core, and LVS fails on ideal elements.
     - serious
     - The loads were first moved into their own cell, which the testbenches connected to the core's inner nets, so skipt_core held only kit devices. Once the core was drawn, every testbench runs on the extracted core with its own wiring, and the estimates were removed.
     - lvs in signoff/skipt_core.toml; every row of signoff/skipt.toml on the extracted core
   * - C7
     - The testbench fixture named the kit by its installed path, so a clone elsewhere could not run it.
     - minor
     - The fixture includes neither models nor blocks. signoff supplies both at every corner, and `make sim` is the documented way to run one testbench.
     - CI on a clean clone

Review of the X-stage change
----------------------------

The change behind C1 and C2 (cascode gates that follow GP, the GN pull-up and the T-to-VBN capacitor, with a smaller T load) alters the X stage's control, so its plan was read by one reviewer who got only the specification and the plan, and who worked its cases by hand at the worst corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Shown by
   * - X1
     - The NMOS side keeps its fixed cascode line VCN, which caps the NMOS current near 9 to 12 uA on the edge back to dark.
     - serious
     - The runs show the NMOS X device reaching about 15 uA within 30 ns, the limit of its source resistor. The fall still overshoots 25.4 and 24.5 % at the fast corners, where the buffer's sink current sets it. Open in signoff/pending.
     - overshoot_fall row at every corner
   * - X2
     - A 3.1 kOhm T load limits how far T can swing, so the follower may not drive GP far enough for 25 uA.
     - serious
     - The rise overshoots 1.5 to 4.8 % at every corner and IN stays above 0.472 V, so the swing of T is enough.
     - overshoot_rise row and in_min_v of the step testbench at every corner
   * - X3
     - Cutting the T load eight times against twice the X transconductance raises rx about four times.
     - serious
     - rx rose from 1.66 to 2.19 kOhm (review testbench at tt), and every transimpedance margin is met (61.3 to 72.2 deg).
     - review testbench (rx_ohm); pm row at every corner
   * - X4
     - At 1.62 V with the high resistor corner Z rises to about 1.48 V, and the PMOS replica stack loses current.
     - serious
     - The dc sweep at ss_n20C_1v62 and ss_085C_1v62 (both with high passives) meets the inl and gain rows (0.103 % and -0.13 % at worst), and the replica error at full scale is 1.2 %.
     - inl and gain rows; dc testbench at the crossings (make crossings)
   * - X5
     - While the PMOS copy is below 0.4 uA, GN is an integrator inside the follower loop, which may ring after the edge back.
     - serious
     - The step testbench bounds the swing of OUT in the dark window after the edge back to 2 mV, and settling to 0.1 % takes 0.44 to 0.75 us at every corner.
     - step testbench (back_swing_mv); settle stretch row
   * - X6
     - VCP cannot fall below the saturation voltage of the GP sink, which caps the PMOS current at 15 to 23 uA at ss_n20C_1v62 with high resistors.
     - minor
     - The rise at ss_n20C_1v62 overshoots 4.8 %.
     - overshoot_rise row
   * - X7
     - The level shift moves with the resistor corner, leaving 0.096 to 0.116 V on the PMOS X device with low resistors.
     - minor
     - The headroom row is judged at the five corners and printed at the crossings with low passives.
     - x_pmos_headroom row; headroom testbench at the crossings (make crossings)
   * - X8
     - The smaller T load raises its current noise at X about three times.
     - minor
     - The noise row reads 1.24, 1.20 and 1.13 nA at tt, ss_n20C_1v62 and ss_085C_1v62, against 1.5 nA.
     - noise row

Review of the buffer change
---------------------------

The buffer's standby (C5) is now set by the drop of a translinear loop across a poly resistor under its twenty NMOS output units, and the control current is a tenth copy of the PMOS drive. Its plan was read by one reviewer who got only the specification and the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Shown by
   * - B1
     - The source resistor caps the NMOS output's transconductance near 1/R, so on the edge back to dark the sink current builds slowly, most of all with high resistors at -20 C.
     - serious
     - On the schematic the fall overshot 15.5 to 19.9 % at tt and the slow corners and 24.5 to 25.4 % at the fast corners, about as before the change (15.1 to 25.7 %). The extracted core reads 14.6 to 19.4 % and 23.8 to 24.5 %, and settling to 0.1 % takes at most 0.75 us. The fast corners stand in signoff/pending under the overshoot_fall row.
     - overshoot_fall row and settle stretch row at every corner
   * - B2
     - The standby now follows 1/R, so the resistor corners spread it by -15 and +14 % on top of temperature.
     - serious
     - The limits file already crosses the resistor corners with the transistors (slow with high, fast with low), and make crossings runs the opposite pairs. The review testbench gives 12.0 uA at ss_n20C_1v62 and 17.2 uA at ff_085C_1v98, and every buffer margin is met at the five corners (63.2 to 68.7 deg).
     - pm_buffer row at every corner; review testbench; make crossings
   * - B3
     - The NMOS stack under nbias leaves 0.114 V below VDD at ss_n20C_1v62, and 3 sigma of mismatch takes it to about 0.09 V.
     - minor
     - The 30-sample run at ss_n20C_1v62 gave at least 0.10 V. No row holds it, and the standby and margin rows that depend on it are met.
     - review testbench (buffer_nbias_headroom_v)
   * - B4
     - If the sum-node copy were built of NMOS units with their source on VSS, it would run many times faster than the units it copies.
     - serious if so
     - The copy is made of PMOS output units in series pairs from VDD, like the PMOS output, so the case does not arise.
     - skipt_buffer netlist (XMdrivecopy1 to XMdrivecopy8)
   * - B5
     - With the fixed 1 uA gone, the NMOS control poles scale with the PMOS current and fall when the buffer sources most.
     - minor
     - The loop testbench takes every margin at ten photocurrents up to 25 uA, where the PMOS output sources most, and prints the lowest. A sinking steady state does not occur, because OUT never sits below the reference.
     - pm_buffer and pm rows

Review of the modes
-------------------

The plan for the second gain, the ambient DAC and the control logic was reviewed before they were built, by reviewers who got the specification, the plan and the locked rows and worked the cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Shown by
   * - M1
     - Every DAC unit copies the relative noise of its reference, so at full code an undegenerated 20 um2 bias diode would add 10 to 19 nA at the input.
     - serious
     - Every device from the IBIAS pin to the units is degenerated except the core's own bias diode XM0. A pin resistor lifts the IBIAS pin 0.65 V above it, so the DAC's copy of the diode carries 0.65 V in its source. The DAC alone reads 0.95 to 1.08 nA at the tt and slow corners, of which XM0's flicker is 0.75 nA, and the input noise with the DAC at full code reads 1.54 to 1.65 nA on the extracted core, so the project's 1.5 nA row is missed. The design notes record three attempts. XM0 at four times its area with a capacitor across the pin resistor gives 1.48 nA at tt, but XM0 is in the drawn core, so noise_dac stands in signoff/pending.
     - noise_dac row at tt, ss_n20C_1v62 and ss_085C_1v62; dac_noise testbench
   * - M2
     - In G1 the Z node's error current flows through 300 kOhm, so G0's -0.13 % and 0.10 % at ss_085C_1v62 become -1.3 % and 1.0 %.
     - serious
     - Not repaired. Three attempts at more replica and cascode headroom (design notes) each cost follower margin that the extracted core does not have. The Z transresistance up to OUT = 1.40 V reads 1.2 MOhm at ss_085C_1v62 and 3.2 MOhm at ss_n20C_1v62 on the extracted core against 35 MOhm, and zt_top stands in signoff/pending. The G1 rows still hold at the five corners (gain_g1 -0.66 % and inl_g1 0.42 % at ss_085C_1v62), but the fast crossing with high passives misses (-2.00 % and 1.68 %), which signoff/pending lists as crossing_g1_line.
     - gain_g1 row (modes), inl_g1, monotonic_g1 and zt_top rows (dc_g1) at every corner; make crossings
   * - M3
     - pm_mismatch has 0.3 deg left at ff_085C_1v98 and loses about 0.45 deg for each pF at IN, so the DAC and gain network must stay under 0.4 pF.
     - serious
     - Rf_b is 0.35 um wide, the G0 switch 40 by 0.15 um, and each DAC unit meets IN through a 0.42 by 0.15 um NMOS switch behind its cascode. On the schematic the gain network gives 95 to 105 fF at IN and the DAC 6 to 7 fF off and 128 to 160 fF at full code. Every loop row and pm_mismatch run with both blocks in the netlist. The extracted figure waits for the two blocks to be drawn into the core.
     - pm and pm_mismatch rows at every corner; dac testbench (c_in_off_ff, c_in_full_ff)
   * - M4
     - An SDO that changes only on falling SCLK edges gives bit 14 where the host samples bit 15, and the error flag never shows.
     - serious
     - Bit 15 leaves the register through a gate on CSN from CSN's falling edge, and bits 14 to 0 follow on falling edges 1 to 15. The logic testbench's reference model is written from the protocol and reads the error flag after malformed frames. Its delay against half an SCLK period at the slow library corner waits for the stock flow, whose rows stand in signoff/pending.
     - logic testbench (checks, failures); readback_errors row of the modes testbench at every corner
   * - M5
     - The flip-flops power up at random, so an early RSTN release would start half the parts with the DAC on and OUT below REF.
     - serious
     - RSTN must stay low until the supply is in range. The startup testbench runs the whole circuit with the logic and holds RSTN low through the supply ramp, and the reset testbench shows every output known after reset with every other input unknown.
     - startup row at every corner; reset testbench (bits_checked, unknowns)

Review of the built modes
-------------------------

The modes as built differ from the plan in four ways: the pin resistor that lifts the IBIAS pin above the core's undegenerated bias diode, a G0 switch of W/L 267, the Z node left unrepaired, and one threshold in the logic's input bridge. One reviewer who got only the specification, the plan, its review and these changes worked their cases by hand, without simulation. The table gives each finding with what has been run for it since. A finding whose run is not made yet, or whose case fails, stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Shown by
   * - N1
     - The IBIAS pin now sits 0.65 V above the core's bias diode, 1.2 to 1.4 V at the cold slow corner with high resistors, which leaves 0.24 to 0.42 V for the external 5 uA source at 1.62 V. A cascoded PMOS source needs about 0.3 to 0.45 V there, and the core's bias and the DAC's full scale would fall together.
     - serious
     - The dac testbench reads the pin at 1.24 V at tt_027C_1v80, and the README gives the pin's voltage and the compliance the source must have. The testbenches feed the pin from an ideal source with 10 MOhm, so no run yet shows a kit PMOS source at ss_n20C_1v62 with high resistors.
     - open: review_n1_ibias_compliance in signoff/pending
   * - N2
     - The noise row with the DAC at full code cannot close while the core's bias diode XM0 stays at 20 um2, because the copy divides its flicker only by its 0.65 V drop.
     - serious
     - As M1. XM0 at four times the area gives 1.48 nA at tt in a development run, and it changes when the DAC is drawn into the core.
     - noise_dac row, in signoff/pending
   * - N3
     - The DAC's current is 5.1 times the pin current, so the external bias source's own relative noise reaches IN unchanged at full code. The testbenches' source is ideal, so no run shows it.
     - serious
     - The noise with the DAC on depends on the IBIAS source. A source that adds under 0.1 nA at full code must stay under 20 pA rms from 10 Hz to 100 kHz. No run with a kit source is made yet.
     - open: review_n3_ibias_noise in signoff/pending
   * - N4
     - One frame that sets G1 and enables the DAC together, with 20 uA of ambient, opens the G0 switch on CSN's rising edge while the DAC still needs microseconds to start, so OUT runs above the 1.25 V end of the range until the DAC has started.
     - serious
     - The README says that a frame that enables the DAC and raises the gain together drives OUT above the range until the DAC has started, so enable the DAC in an earlier frame. The modes testbench does not run the combined frame.
     - open: review_n4_enable_with_gain in signoff/pending
   * - N5
     - When DACEN falls, the copy's drain and source are pulled to VSS while its gate stays on the IBIAS pin, and its inversion charge may pull the pin towards NB and starve the core's bias for a fraction of a microsecond.
     - serious
     - Not run yet. A frame that disables the DAC at full code, with the lowest NB and OUT's settling printed, would show it.
     - open: review_n5_dac_disable in signoff/pending
   * - N6
     - The reference sources' drain voltage is a PMOS VSG less an NMOS VGS, so a skewed process may push them or the copy out of saturation at 1.62 V.
     - serious
     - The dac testbench at the skewed corners (sf and fs at -20 and 85 C, 1.62 V, low and high passives, a development configuration that adds these eight corners to signoff/skipt.toml) gives full scale within -1.52 to 0.30 %, DNL at most 0.085 LSB and the least step at least 0.915 LSB.
     - dac testbench at the eight skewed corners
   * - N7
     - A part with +3 sigma of G1 dark offset at ss_085C_1v62 reaches OUT = 1.47 V at 2.5 uA, above the 1.40 V where the Z transresistance is already short, so its G1 line would miss.
     - minor
     - As M2. The dark offset in G1 is taken out by the DAC (about three codes) before the G1 range is used. No mismatch run of the G1 sweep is made yet.
     - zt_top row, in signoff/pending
   * - N8
     - The loop through the DAC's gate line follower, from D through XMF to G and the reference sources back to D, may miss 55 deg, and the off units' gates load G differently at each code.
     - minor
     - None yet: the case fails at the fast corners with the DAC at full code. The dac testbench's stepped codes 128 and 255 still land within 0.005 % of their cold operating points at every corner.
     - open: review_n8_dac_gate_loop in signoff/pending
