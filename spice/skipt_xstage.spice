* SKIPT class-AB X stage
.subckt skipt_xstage VDD VSS IBIAS PB VCN VCP T X GP GN

* T load to its standby level
* T0 carries no bypass on purpose: a large capacitor there stores the swing of a full-scale
* step and holds the follower in a limit cycle for microseconds.
XR1 T T0 VSS sky130_fd_pr__res_high_po w=0.35 l=3 $ 3.1 kOhm, with the 14 kOhm of the chain sets the follower gain
XM1 T0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=5.8 as=5.8 pd=42.32 ps=42.32 nf=2 $ 10 uA, so T0 recovers at once after a step has pulled it
XM2 T0 T0 P1 P1 sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=3.625 as=3.625 pd=26.16 ps=26.16 nf=2 $ XM5 density at 10 uA, own deep n-well
XM3 P1 P1 S3 VDD sky130_fd_pr__pfet_01v8 w=250 l=0.5 ad=36.25 as=36.25 pd=260 ps=260 nf=10 $ XM15 density at 10 uA
XR3 VDD S3 VSS sky130_fd_pr__res_high_po w=0.35 l=3 $ 4.1 kOhm, the 50 mV of XR15
XM4 P1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=11.6 as=11.6 pd=84.64 ps=84.64 nf=4 $ 20 uA

* PMOS gate follower and cascode line
* The cascode gates of the PMOS X device and its replica sit on VCP, 0.2 V below GP, so both drains
* follow the gate and the X current is not capped on a full-scale edge.
XM5 VDD T GP GP sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2 $ 8 uA, own deep n-well so body effect cannot push T into VDD
XR6 GP VCP VSS sky130_fd_pr__res_high_po w=0.35 l=24 $ 25 kOhm at 8 uA, leaves XM15 and XM1 0.12 to 0.14 V from source to drain in the dark
XM6 VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=4.64 as=4.64 pd=34.32 ps=34.32 nf=4 $ 8 uA

* class-AB control: the NMOS gate follower carries five times the PMOS current less 2 uA
XR7 VDD S7 VSS sky130_fd_pr__res_high_po w=0.35 l=39.4 $ twice XR15 at half its current
XC7 VSS S7 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of XC15, so the copy keeps the X current's lead
XM7 CP GP S7 VDD sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=3.625 as=3.625 pd=26.16 ps=26.16 nf=2 $ half copy of XM15
XM8 CP CP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short and small, the CP pole sits above 100 MHz
XMgnsink1 GN CP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten units of XM8 sink five times the PMOS current
XMgnsink2 GN CP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2 of 10
XMgnsink3 GN CP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 3 of 10
XMgnsink4 GN CP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 4 of 10
XMgnsink5 GN CP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 5 of 10
XMgnsink6 GN CP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 6 of 10
XMgnsink7 GN CP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 7 of 10
XMgnsink8 GN CP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 8 of 10
XMgnsink9 GN CP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 9 of 10
XMgnsink10 GN CP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 10 of 10
XMgnpull GN PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA, raises GN once the PMOS copy falls below 0.4 uA
XM10 VDD VBN GN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=5.8 as=5.8 pd=42.32 ps=42.32 nf=4 $ 11 uA at standby drives the NMOS gates

* NMOS translinear loop reference
* VBN has no bypass to VSS. XCK couples it to T instead, so GN follows T above 3 MHz and the NMOS
* X device turns on with the PMOS turning off during an edge, rather than at the creep rate of XM10.
XM11 VBN PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA
XM12 VBN VBN N1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ XM10 density at 1 uA
XM13 N1 N1 S13 VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=7.25 as=7.25 pd=54 ps=54 nf=2 $ XM17 density at 1 uA
XR13 S13 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=39.4 $ twice XR17 at half its current
XCK T VBN sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.58 pF, more would cost follower margin

* push-pull X devices with cascodes
* The 20 kOhm source resistors hold the X transconductance near 1/R at large currents, so the
* follower loop keeps its margin during a full-scale step instead of falling into a limit cycle.
* The bypass across the PMOS resistor acts above 6 MHz and the NMOS one above 3 MHz, a lead that
* the follower loop needs against the transimpedance loop's phase at its crossover.
XR15 VDD S15 VSS sky130_fd_pr__res_high_po w=0.35 l=19.7 $ 20.6 kOhm
XC15 VSS S15 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.25 pF bypass, inverted by the 1.8 V on its gate, smaller for follower margin
XM15 XP GP S15 VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=7.25 as=7.25 pd=54 ps=54 nf=2 $ 2.4 uA standby, 25 um2 sized by flicker
XM16 X VCP XP VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2 $ holds XM15 drain like its replica, gate follows GP
XR17 S17 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.7 $ 20.6 kOhm
XC17 VDD S17 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2.5 pF bypass, inverted by the 1.8 V across it
XM17 XN GN S17 VSS sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=14.5 as=14.5 pd=108 ps=108 nf=4 $ 2.4 uA standby, 50 um2 sized by flicker
XM18 X VCN XN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2 $ holds XM17 drain like its replica
.ends skipt_xstage
