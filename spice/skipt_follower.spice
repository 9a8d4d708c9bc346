* SKIPT Y-to-X follower
.subckt skipt_follower VDD VSS IBIAS PB PBT Y XS T

* P pair and tail
XM1 SP PBT VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=20 ad=58 as=58 pd=840 ps=840 $ 80 uA, 40x the PBT diode
XM2 D1 Y SP VDD sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=40 ad=116 as=116 pd=1640 ps=1640 $ deep weak inversion leaves the tail 0.12 V at ss_n20C_1v62
XM3 D2 XS SP VDD sky130_fd_pr__pfet_01v8 w=800 l=0.35 nf=40 ad=116 as=116 pd=1640 ps=1640 $ matches XM2

* mirror load and fold
XM4 D2 D2 S4 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=5.8 as=5.8 pd=42 ps=42 nf=4 $ 40 uA diode
XR4 S4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2 $ 2.5 kOhm cuts the mirror flicker by 1 + gm R, about 3
XM5 D1 D2 S5 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=5.8 as=5.8 pd=42 ps=42 nf=4 $ mirrors XS side onto D1
XR5 S5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2 $ matches XR4
XM6 D1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nf=4 $ 8 uA, with the N pair 10 uA in the cascode
XM7 T VCF D1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2 $ fold cascode, wide to keep the D1 pole high

* N pair
XM8 SN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nf=2 $ 4 uA tail, near triode at REF = 0.5 V
XM9 D1 Y SN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2 $ Y side adds to the fold, keeps T light
XM10 VDD XS SN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2 $ matches XM9

* T node source
XM11 T PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=5.8 as=5.8 pd=42.32 ps=42.32 nf=2 $ 10 uA for the cascode

* fold cascode bias
* D1 must sit at the D2 diode voltage so that XM5 copies XM4 exactly, so VCF stacks copies of both.
XM12 VCF PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA
XM13 VCF VCF NF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ XM7 density at 2 uA
XM14 NF NF SF VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ XM4 density at 2 uA
XR14 SF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ XR4 times 20 at 1/20 of its current
.ends skipt_follower
