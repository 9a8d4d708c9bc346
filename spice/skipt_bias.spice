* SKIPT bias distribution
.subckt skipt_bias VDD VSS IBIAS PB PBT VCN IBUF

* reference diode, gate is the NB line
XM0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA at 4 um/uA, the density of every NB sink

* PMOS unit line
XM1 PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA
XM2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 um/uA, the density of every PB source

* follower tail line
XM3 PBT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA
XM4 PBT PBT VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1/40 of the tail, deep weak inversion like it

* NMOS cascode line
XM5 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long weak device, about 0.35 V above the sink gates
XM6 VCN PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA

* buffer bias current
XM9 IBUF PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 uA

* line bypass
XC1 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF, cascode gates must not follow their sources
XC3 VDD PBT VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF, tail gate against the SP swing
XC4 VSS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF
.ends skipt_bias
