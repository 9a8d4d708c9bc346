* SKIPT second gain
.subckt skipt_gain VDD VSS RM IN GAIN

* Rf_b, 270 kOhm
* Narrow segments keep its capacitance small, because in G0 both of its ends sit on IN.
XR1 RM N1 VSS sky130_fd_pr__res_high_po w=0.35 l=29.185 $ 30 kOhm each, nine make 270 kOhm at tt
XR2 N1 N2 VSS sky130_fd_pr__res_high_po w=0.35 l=29.185
XR3 N2 N3 VSS sky130_fd_pr__res_high_po w=0.35 l=29.185
XR4 N3 N4 VSS sky130_fd_pr__res_high_po w=0.35 l=29.185
XR5 N4 N5 VSS sky130_fd_pr__res_high_po w=0.35 l=29.185
XR6 N5 N6 VSS sky130_fd_pr__res_high_po w=0.35 l=29.185
XR7 N6 N7 VSS sky130_fd_pr__res_high_po w=0.35 l=29.185
XR8 N7 N8 VSS sky130_fd_pr__res_high_po w=0.35 l=29.185
XR9 N8 IN VSS sky130_fd_pr__res_high_po w=0.35 l=29.185

* G0 switch across Rf_b
* It sits at the X end, where both terminals stay at 0.5 V, so its gate drive is VDD less 0.5 V.
XMswitch RM ON IN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=42 ps=42 $ 31 Ohm at tt and 49 Ohm at ss_n20C_1v62, shortest length for the least gate capacitance at IN, so W/L is 267 rather than 200

* local inverter, GAIN low turns the switch on
XMinvp ON GAIN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its only load is the 40 fF switch gate
XMinvn ON GAIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS width for a balanced edge
.ends skipt_gain
