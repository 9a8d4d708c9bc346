* SKIPT output buffer
.subckt skipt_buffer VDD VSS IBUF Z OS OUT

* Ratioed devices are repeated unit instances, never nf or m, because the kit bins an
* nf device by its total width and the ratio then drifts by up to 40 % at skewed corners.

* bias termination
XMdiode1 IBUF IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sink unit, 0.5 uA each, its 0.61 to 0.72 V also sets the steering point
XMdiode2 IBUF IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit 2 of 5
XMdiode3 IBUF IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit 3 of 5
XMdiode4 IBUF IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit 4 of 5
XMdiode5 IBUF IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit 5 of 5
XMpsink pbias IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one sink unit feeds the PMOS master
XMpmaster pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit, wide so the tail saturates below 0.1 V

* input pairs and tail steering
XMtail1 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 source units give a 5 uA tail
XMtail2 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 2 of 10
XMtail3 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 3 of 10
XMtail4 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 4 of 10
XMtail5 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 5 of 10
XMtail6 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 6 of 10
XMtail7 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 7 of 10
XMtail8 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 8 of 10
XMtail9 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 9 of 10
XMtail10 ptail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 10 of 10
XMpz pdiodez Z ptail VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shortest length for the lowest threshold, the P side still works at Z = 0.8 V at ss_n20C
XMpos pdiodeos OS ptail VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the Z side
XMsteer steer IBUF ptail VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twice the pair width keeps the tail out of triode once it has taken the current
XMsteerdiode steer steer VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion at 5 uA
XMntail ntail steer VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 copy, wide for a low saturation voltage under the N pair
XMnz sum Z ntail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weak inversion, narrow so its drain adds little capacitance at sum
XMnos invert OS ntail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the Z side

* summing mirrors
XMposdiode pdiodeos pdiodeos VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for a fast mirror pole
XMposcopy sum pdiodeos VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 into the summing node
XMpzdiode pdiodez pdiodez VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the OS side
XMpzcopy invert pdiodez VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 into the inverting node

* The inverting mirror runs as a diode through a source follower, so invert sits at the
* level of sum and both halves of the mirror see the same drain voltage.
XMinv invert invertgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, so the follower diode loop around it stays stable
XMinvcopy sum invertgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1, pushes the Z-side halves into sum
XMinvfollow VDD invert invertgate invertgate sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow and long, its gate-source drop lifts invert to the level of sum
XMinvsink invertgate IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sink unit

* PMOS gate drive
* The followers onto pgate, pgatecopy and invertgate sit in isolated p-wells (deep n-well)
* with the bulk at the source, and the two drive followers share the p-well of pgate. With
* the bulk at VSS the body effect would push sum above VDD at ff_085C_1v98.
XMsumbias sum IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sink unit, balances the PMOS side of the standby for zero offset
XMdrivecopy sum pgatecopy VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one output unit, 1:30 copy of the PMOS output
XMfollowcopy1 VDD sum pgatecopy pgate sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower unit at the density of the output follower, bulk in its p-well
XMfollowcopy2 VDD sum pgatecopy pgate sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2 of 2, 1 uA keeps the copy loop stable with 10 fF on its gate
XMcopysink1 pgatecopy IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sink unit
XMcopysink2 pgatecopy IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit 2 of 2
XMfollow1 VDD sum pgate pgate sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate so the follower output stays damped, 2 uA for the gate pole
XMfollow2 VDD sum pgate pgate sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2 of 4
XMfollow3 VDD sum pgate pgate sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 3 of 4
XMfollow4 VDD sum pgate pgate sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 4 of 4
XMfollowsink1 pgate IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sink unit
XMfollowsink2 pgate IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit 2 of 4
XMfollowsink3 pgate IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit 3 of 4
XMfollowsink4 pgate IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit 4 of 4

* class AB control
* The NMOS gate is not tied to the PMOS gate, which can sit below it at ss_n20C_1v62.
* A copy of the PMOS drive feeds an NMOS translinear loop referred to VSS instead.
XMcopy copy pgatecopy VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output unit, copies the drive current
XMcopydiode copy copy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for a matched 1:1 mirror
XMcopysink ngate copy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the drive copy from ngate
XMextra1 ngate IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fixed 1 uA in the control device flattens the gain from standby to full scale
XMextra2 ngate IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit 2 of 2
XMcontrol1 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ control unit, weak inversion for the translinear law
XMcontrol2 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2 of 8
XMcontrol3 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 3 of 8
XMcontrol4 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 4 of 8
XMcontrol5 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 5 of 8
XMcontrol6 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 6 of 8
XMcontrol7 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 7 of 8
XMcontrol8 VDD nbias ngate VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 8 of 8
XMnbias1 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit, 1 uA into the stack
XMnbias2 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 2 of 2
XMstacktop1 nbias nbias nstack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two control units at about 2.5 times the control density set 20 uA standby
XMstacktop2 nbias nbias nstack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2 of 2, two units keep nbias 0.1 V below VDD at ss_n20C
XMstackbottom nstack nstack VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one NMOS output unit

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
XMoutn1 OUT ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 units carry 20 uA standby, length 0.35 lowers nbias at ss_n20C
XMoutn2 OUT ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2 of 10
XMoutn3 OUT ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 3 of 10
XMoutn4 OUT ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 4 of 10
XMoutn5 OUT ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 5 of 10
XMoutn6 OUT ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 6 of 10
XMoutn7 OUT ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 7 of 10
XMoutn8 OUT ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 8 of 10
XMoutn9 OUT ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 9 of 10
XMoutn10 OUT ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 10 of 10
.ends skipt_buffer
