* SKIPT ambient DAC

* local inverter
.subckt skipt_dac_inv VDD VSS A Y
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long for leakage at ff_085C_1v98
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for leakage
.ends skipt_dac_inv

* degenerated 1.6 uA source
.subckt skipt_dac_source VDD VSS G D
XR VDD S VSS sky130_fd_pr__res_high_po w=0.35 l=187 $ 187 kOhm, 0.3 V at 1.6 uA
XP D G S VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um2 for matching, its VT spread against 0.3 V of degeneration
.ends skipt_dac_source

* source of a quarter unit, four halves of skipt_dac_source in series
* A stack of equal sources at one gate gives an exact fraction, where a narrower device would not.
.subckt skipt_dac_quarter VDD VSS G D
XR1 VDD R1 VSS sky130_fd_pr__res_high_po w=0.35 l=190.4 $ 1.8 % long, cancels the excess of a four-high stack
XR2 R1 R2 VSS sky130_fd_pr__res_high_po w=0.35 l=190.4 $ 1.8 % long, cancels the excess of a four-high stack
XR3 R2 R3 VSS sky130_fd_pr__res_high_po w=0.35 l=190.4 $ 1.8 % long, cancels the excess of a four-high stack
XR4 R3 S VSS sky130_fd_pr__res_high_po w=0.35 l=190.4 $ 1.8 % long, cancels the excess of a four-high stack
XP1 M1 G S VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as skipt_dac_source
XP2 M2 G M1 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as skipt_dac_source
XP3 M3 G M2 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as skipt_dac_source
XP4 D G M3 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as skipt_dac_source
.ends skipt_dac_quarter

* source of a half unit
.subckt skipt_dac_half VDD VSS G D
XR1 VDD R1 VSS sky130_fd_pr__res_high_po w=0.35 l=188.7 $ 0.9 % long, cancels the excess of a two-high stack
XR2 R1 S VSS sky130_fd_pr__res_high_po w=0.35 l=188.7 $ 0.9 % long, cancels the excess of a two-high stack
XP1 M1 G S VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as skipt_dac_source
XP2 D G M1 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as skipt_dac_source
.ends skipt_dac_half

* cascode and series switch of a switched source
.subckt skipt_dac_switch VDD VSS DU IN T
XI1 VDD VSS T TB skipt_dac_inv
XI2 VDD VSS TB TS skipt_dac_inv
XC DC TB DU VDD sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ wide and short for a low source with its gate at VSS, two fingers on one drain for IN
XS IN TS DC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, its drain is what IN sees

* off-state levels
* An off unit's inner nodes would sit between off devices, which left the tightly toleranced
* testbenches to fall back on transient operating points.
XPU DU T VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, holds DU at VDD while the unit is off
XPD DC TB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, holds DC at VSS while the unit is off, behind the series switch
.ends skipt_dac_switch

* thermometer unit
.subckt skipt_dac_unit VDD VSS G IN T
XSRC VDD VSS G DU skipt_dac_source
XSW VDD VSS DU IN T skipt_dac_switch
.ends skipt_dac_unit

* binary group: steered to IN or to VSS
.subckt skipt_dac_steer VDD VSS IN SRC B
XI1 VDD VSS B BB skipt_dac_inv
XI2 VDD VSS BB BS skipt_dac_inv
XS IN BS SRC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, its drain is what IN sees
XD VSS BB SRC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends skipt_dac_steer

.subckt skipt_dac VDD VSS IBIAS NB IN DACEN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3

* pin resistor
* It lifts the IBIAS pin 0.65 V above the core's bias diode at NB, so the DAC's copy of the diode
* can carry the same drop in its source and see the diode's noise divided by its degeneration.
XR0A IBIAS R1 VSS sky130_fd_pr__res_high_po w=0.69 l=67.8 $ 32.5 kOhm, segment 1 of 4
XR0B R1 R2 VSS sky130_fd_pr__res_high_po w=0.69 l=67.8 $ segment 2 of 4
XR0C R2 R3 VSS sky130_fd_pr__res_high_po w=0.69 l=67.8 $ segment 3 of 4
XR0D R3 NB VSS sky130_fd_pr__res_high_po w=0.69 l=67.8 $ segment 4 of 4

* enable
XIE1 VDD VSS DACEN ENB skipt_dac_inv
XIE2 VDD VSS ENB EN skipt_dac_inv

* copy of the bias diode
* Eight units of XM0 in skipt_bias at its density, with their bodies on their source in a deep
* n-well. The source resistor is two pin resistor segments in parallel, so the copy is eight
* times the pin current at any resistor corner.
XMC1 D IBIAS S S sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ XM0 unit 1 of 8
XMC2 D IBIAS S S sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ XM0 unit 2 of 8
XMC3 D IBIAS S S sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ XM0 unit 3 of 8
XMC4 D IBIAS S S sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ XM0 unit 4 of 8
XMC5 D IBIAS S S sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ XM0 unit 5 of 8
XMC6 D IBIAS S S sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ XM0 unit 6 of 8
XMC7 D IBIAS S S sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ XM0 unit 7 of 8
XMC8 D IBIAS S S sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ XM0 unit 8 of 8
XRC1 S SE VSS sky130_fd_pr__res_high_po w=0.69 l=67.8 $ two segments of the pin resistor in parallel
XRC2 S SE VSS sky130_fd_pr__res_high_po w=0.69 l=67.8 $ 2 of 2
XMEN SE EN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide and short, its on-resistance adds to XRC1 and XRC2

* PMOS reference, 25 sources at 40 uA
XREF1 VDD VSS G D skipt_dac_source
XREF2 VDD VSS G D skipt_dac_source
XREF3 VDD VSS G D skipt_dac_source
XREF4 VDD VSS G D skipt_dac_source
XREF5 VDD VSS G D skipt_dac_source
XREF6 VDD VSS G D skipt_dac_source
XREF7 VDD VSS G D skipt_dac_source
XREF8 VDD VSS G D skipt_dac_source
XREF9 VDD VSS G D skipt_dac_source
XREF10 VDD VSS G D skipt_dac_source
XREF11 VDD VSS G D skipt_dac_source
XREF12 VDD VSS G D skipt_dac_source
XREF13 VDD VSS G D skipt_dac_source
XREF14 VDD VSS G D skipt_dac_source
XREF15 VDD VSS G D skipt_dac_source
XREF16 VDD VSS G D skipt_dac_source
XREF17 VDD VSS G D skipt_dac_source
XREF18 VDD VSS G D skipt_dac_source
XREF19 VDD VSS G D skipt_dac_source
XREF20 VDD VSS G D skipt_dac_source
XREF21 VDD VSS G D skipt_dac_source
XREF22 VDD VSS G D skipt_dac_source
XREF23 VDD VSS G D skipt_dac_source
XREF24 VDD VSS G D skipt_dac_source
XREF25 VDD VSS G D skipt_dac_source

* gate line follower
* The copy's drain must sit above the 0.65 V on its resistor, while G sits one PMOS VSG below
* VDD less 0.3 V, near 0.11 V at ss_n20C_1v62. The follower holds G one NMOS VGS below D.
XMF VDD D G G sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dense for a large VGS, body on its source in its own deep n-well
XBSRC1 VDD VSS G BN skipt_dac_source
XMBN BN BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink diode at 1.6 uA
XMSK1 G BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 9.6 uA in all at G, unit 1 of 6
XMSK2 G BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 2 of 6
XMSK3 G BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 3 of 6
XMSK4 G BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 4 of 6
XMSK5 G BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 5 of 6
XMSK6 G BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 6 of 6

* start-up and loop compensation
XRST G RST VSS sky130_fd_pr__res_high_po w=0.35 l=500 $ 0.5 MOhm pulls G down once DACEN rises, the sink mirror has no current until then
XMST RST EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for leakage
XCD VSS D VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.7 pF at D, the dominant pole of the loop through the follower

* off state
XMGU G EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ G to VDD turns every source off
XMDD D ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ D to VSS turns the follower off
XMSD S ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the copy's source would float behind the open XMEN

* thermometer units
XU0 VDD VSS G IN T0 skipt_dac_unit
XU1 VDD VSS G IN T1 skipt_dac_unit
XU2 VDD VSS G IN T2 skipt_dac_unit
XU3 VDD VSS G IN T3 skipt_dac_unit
XU4 VDD VSS G IN T4 skipt_dac_unit
XU5 VDD VSS G IN T5 skipt_dac_unit
XU6 VDD VSS G IN T6 skipt_dac_unit
XU7 VDD VSS G IN T7 skipt_dac_unit
XU8 VDD VSS G IN T8 skipt_dac_unit
XU9 VDD VSS G IN T9 skipt_dac_unit
XU10 VDD VSS G IN T10 skipt_dac_unit
XU11 VDD VSS G IN T11 skipt_dac_unit
XU12 VDD VSS G IN T12 skipt_dac_unit
XU13 VDD VSS G IN T13 skipt_dac_unit
XU14 VDD VSS G IN T14 skipt_dac_unit

* binary sources
* The two upper bits are stacked fractions of a unit. The two lower bits share a quarter unit split
* four ways by equal cascodes, whose weak-inversion mismatch (about 6 % each) would be too much for
* the upper bits.
XB3SRC VDD VSS G D3 skipt_dac_half
XB3 VDD VSS D3 IN B3 skipt_dac_switch
XB2SRC VDD VSS G D2 skipt_dac_quarter
XB2 VDD VSS D2 IN B2 skipt_dac_switch
XBSRC VDD VSS G BS skipt_dac_quarter
XK1 N1 ENB BS VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.1 uA share, small drains for IN
XK2 N1 ENB BS VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ share 2
XK3 N0 ENB BS VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ share 3
XK4 VSS ENB BS VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ share 4, always to VSS
XB1 VDD VSS IN N1 B1 skipt_dac_steer
XB0 VDD VSS IN N0 B0 skipt_dac_steer

.ends skipt_dac
