* SKIPT Z mirrors
.subckt skipt_zmirror VDD VSS VCN VCP GP GN Z
XR1 VDD S1 VSS sky130_fd_pr__res_high_po w=0.35 l=19.7 $ same degeneration as the X device
XC1 VSS S1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same bypass as the X device
XM1 ZP GP S1 VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=7.25 as=7.25 pd=54 ps=54 nf=2 $ replica of the PMOS X device
XM2 Z VCP ZP VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2 $ cascode like the X side
XR3 S3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.7 $ same degeneration as the X device
XC3 VDD S3 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same bypass as the X device
XM3 ZN GN S3 VSS sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=14.5 as=14.5 pd=108 ps=108 nf=4 $ replica of the NMOS X device
XM4 Z VCN ZN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2 $ cascode like the X side
.ends skipt_zmirror
