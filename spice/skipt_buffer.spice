* SKIPT output buffer
.subckt skipt_buffer VDD VSS IBUF Z OS OUT

* Ratioed devices are repeated unit instances, never nf or m, because the kit bins an
* nf device by its total width and the ratio then drifts by up to 40 % at skewed corners.

* bias termination
XMdiode1 IBUF IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, 0.5 uA each, 3 um2 for 2.4 mV of mismatch, its 0.61 to 0.71 V also sets the steering point
XMdiode2 IBUF IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2 of 5
XMdiode3 IBUF IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 3 of 5
XMdiode4 IBUF IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 4 of 5
XMdiode5 IBUF IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 5 of 5
XMpsink pbias IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one sink unit feeds the PMOS master, and every tail and stack current follows it
XMpmaster pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source unit, wide so the tail saturates below 0.1 V, 16 um2 for 1.5 mV of mismatch

* input pairs and tail steering
XMtail1 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 22 source units give an 11 uA tail, twice the pair transconductance for the halved current gain at sum
XMtail2 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 2 of 22
XMtail3 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 3 of 22
XMtail4 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 4 of 22
XMtail5 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 5 of 22
XMtail6 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 6 of 22
XMtail7 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 7 of 22
XMtail8 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 8 of 22
XMtail9 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 9 of 22
XMtail10 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 10 of 22
XMtail11 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 11 of 22
XMtail12 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 12 of 22
XMtail13 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 13 of 22
XMtail14 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 14 of 22
XMtail15 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 15 of 22
XMtail16 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 16 of 22
XMtail17 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 17 of 22
XMtail18 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 18 of 22
XMtail19 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 19 of 22
XMtail20 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 20 of 22
XMtail21 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 21 of 22
XMtail22 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 22 of 22
XMpz pdiodez Z ptail VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shortest length for the lowest threshold, the P side still works at Z = 0.8 V at ss_n20C
XMpos pdiodeos OS ptail VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the Z side
XMsteer steer IBUF ptail VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twice the pair width keeps the tail out of triode once it has taken the current
XMsteerdiode steer steer VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide for a low drop at the 11 uA tail
XMntail ntail steer VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 copy, wide for a low saturation voltage under the N pair
XMnz sum Z ntail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weak inversion, narrow so its drain adds little capacitance at sum
XMnos invert OS ntail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the Z side

* summing mirrors
XMposdiode pdiodeos pdiodeos VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for a fast mirror pole, 2 um2 units cost 3 to 4 degrees of buffer margin
XMposcopy sum pdiodeos VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 into the summing node
XMpzdiode pdiodez pdiodez VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the OS side
XMpzcopy invert pdiodez VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 into the inverting node

* The inverting mirror runs as a diode through a source follower, so invert sits at the
* level of sum and both halves of the mirror see the same drain voltage.
XMinv invert invertgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, so the follower diode loop around it stays stable
XMinvcopy sum invertgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1, pushes the Z-side halves into sum
XMinvfollow VDD invert invertgate invertgate sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow and long, its gate-source drop lifts invert to the level of sum
XMinvsink invertgate IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit

* PMOS gate drive
* The followers onto pgate, pgatecopy and invertgate sit in isolated p-wells (deep n-well)
* with the bulk at the source, and the two drive followers share the p-well of pgate. With
* the bulk at VSS the body effect would push sum above VDD at ff_085C_1v98.
XMsumbias sum IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, balances the PMOS side of the standby for low offset

* The drive copy sets the current gain from sum to OUT and, with the capacitance at sum,
* the pole there. A copy current low by mismatch raises the gain and lowers that pole at
* once, which is why it costs the buffer so much margin. Four series pairs of output units
* carry about two units' current, which doubles the pole's distance above the crossover,
* and the doubled tail keeps the crossover where it was.
XMdrivecopy1 sum pgatecopy drivemid1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output unit, lower half of the first pair
XMdrivecopy2 drivemid1 pgatecopy VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ upper half of the first pair
XMdrivecopy3 sum pgatecopy drivemid2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lower half of the second pair
XMdrivecopy4 drivemid2 pgatecopy VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ upper half of the second pair
XMdrivecopy5 sum pgatecopy drivemid3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lower half of the third pair
XMdrivecopy6 drivemid3 pgatecopy VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ upper half of the third pair
XMdrivecopy7 sum pgatecopy drivemid4 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lower half of the fourth pair
XMdrivecopy8 drivemid4 pgatecopy VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ upper half of the fourth pair
XMfollowcopy1 VDD sum pgatecopy pgate sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower unit at the density of the output follower, bulk in its p-well
XMfollowcopy2 VDD sum pgatecopy pgate sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2 of 2, more units load sum and cost buffer margin
XMcopysink1 pgatecopy IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMcopysink2 pgatecopy IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2 of 2
XMfollow1 VDD sum pgate pgate sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate so the follower output stays damped, 3 uA for the gate pole
XMfollow2 VDD sum pgate pgate sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2 of 6
XMfollow3 VDD sum pgate pgate sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 3 of 6
XMfollow4 VDD sum pgate pgate sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 4 of 6
XMfollow5 VDD sum pgate pgate sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 5 of 6
XMfollow6 VDD sum pgate pgate sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 6 of 6
XMfollowsink1 pgate IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMfollowsink2 pgate IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2 of 6
XMfollowsink3 pgate IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 3 of 6
XMfollowsink4 pgate IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 4 of 6
XMfollowsink5 pgate IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 5 of 6
XMfollowsink6 pgate IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 6 of 6

* class AB control
* The NMOS gate is not tied to the PMOS gate, which can sit below it at ss_n20C_1v62.
* A copy of the PMOS drive feeds an NMOS loop referred to VSS instead. The stack runs
* denser than the output side (17 times at the top, 2 times at the bottom), and the
* difference of the two gate-source sums, 103 to 127 mV, lands on the output source
* resistor. The standby is that drop over the resistor, so 1 mV on a loop device moves it
* by about 0.4 % and 1 % on IBUF by 0.4 %.
XMcopy1 copy pgatecopy VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3 output units copy a tenth of the drive, the whole control current
XMcopy2 copy pgatecopy VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 2 of 3
XMcopy3 copy pgatecopy VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 3 of 3
XMcopydiode copy copy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for a matched 1:1 mirror
XMcopysink ngate copy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the drive copy from ngate

* control follower
XMcontrol1 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ control unit, 16 wide units keep nbias 0.11 V below VDD at ss_n20C_1v62
XMcontrol2 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 2 of 16
XMcontrol3 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 3 of 16
XMcontrol4 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 4 of 16
XMcontrol5 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 5 of 16
XMcontrol6 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 6 of 16
XMcontrol7 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 7 of 16
XMcontrol8 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 8 of 16
XMcontrol9 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 9 of 16
XMcontrol10 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 10 of 16
XMcontrol11 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 11 of 16
XMcontrol12 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 12 of 16
XMcontrol13 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 13 of 16
XMcontrol14 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 14 of 16
XMcontrol15 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 15 of 16
XMcontrol16 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 16 of 16

* standby reference stack
XMnbias1 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source unit, 1.5 uA into the stack
XMnbias2 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 2 of 3
XMnbias3 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 3 of 3
XMstacktop nbias nbias nstack VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one control unit, its source sits near ngate so the body effects match
XMstackbottom nstack nstack VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one NMOS output unit

* output
XMoutp1 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 30 units source 84 uA with 0.22 V across them at ss_085C, length 0.35 keeps sum 0.2 V below VDD
XMoutp2 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 2 of 30
XMoutp3 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 3 of 30
XMoutp4 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 4 of 30
XMoutp5 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 5 of 30
XMoutp6 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 6 of 30
XMoutp7 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 7 of 30
XMoutp8 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 8 of 30
XMoutp9 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 9 of 30
XMoutp10 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 10 of 30
XMoutp11 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 11 of 30
XMoutp12 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 12 of 30
XMoutp13 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 13 of 30
XMoutp14 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 14 of 30
XMoutp15 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 15 of 30
XMoutp16 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 16 of 30
XMoutp17 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 17 of 30
XMoutp18 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 18 of 30
XMoutp19 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 19 of 30
XMoutp20 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 20 of 30
XMoutp21 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 21 of 30
XMoutp22 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 22 of 30
XMoutp23 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 23 of 30
XMoutp24 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 24 of 30
XMoutp25 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 25 of 30
XMoutp26 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 26 of 30
XMoutp27 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 27 of 30
XMoutp28 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 28 of 30
XMoutp29 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 29 of 30
XMoutp30 OUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit 30 of 30
XMoutn1 OUT ngate nsource VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units carry 14 uA standby at 0.7 uA each, wide for a low gate-source drop
XMoutn2 OUT ngate nsource VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 2 of 20
XMoutn3 OUT ngate nsource VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 3 of 20
XMoutn4 OUT ngate nsource VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 4 of 20
XMoutn5 OUT ngate nsource VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 5 of 20
XMoutn6 OUT ngate nsource VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 6 of 20
XMoutn7 OUT ngate nsource VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 7 of 20
XMoutn8 OUT ngate nsource VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 8 of 20
XMoutn9 OUT ngate nsource VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 9 of 20
XMoutn10 OUT ngate nsource VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 10 of 20
XMoutn11 OUT ngate nsource VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 11 of 20
XMoutn12 OUT ngate nsource VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 12 of 20
XMoutn13 OUT ngate nsource VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 13 of 20
XMoutn14 OUT ngate nsource VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 14 of 20
XMoutn15 OUT ngate nsource VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 15 of 20
XMoutn16 OUT ngate nsource VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 16 of 20
XMoutn17 OUT ngate nsource VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 17 of 20
XMoutn18 OUT ngate nsource VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 18 of 20
XMoutn19 OUT ngate nsource VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 19 of 20
XMoutn20 OUT ngate nsource VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 20 of 20
XRsource nsource VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7 $ 7.9 kOhm at tt sets the standby, the NMOS still sinks 23 uA on a full-scale falling edge
.ends skipt_buffer
