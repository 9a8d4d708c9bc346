* SKIPT CFOA core

* feedback resistor, six high-po segments
.subckt skipt_rf A B VSS
XR1 A N1 VSS sky130_fd_pr__res_high_po w=1.41 l=20.48 $ 5 kOhm each less a sixth of the G0 switch, so the two make 30 kOhm at tt
XR2 N1 N2 VSS sky130_fd_pr__res_high_po w=1.41 l=20.48
XR3 N2 N3 VSS sky130_fd_pr__res_high_po w=1.41 l=20.48
XR4 N3 N4 VSS sky130_fd_pr__res_high_po w=1.41 l=20.48
XR5 N4 N5 VSS sky130_fd_pr__res_high_po w=1.41 l=20.48
XR6 N5 B VSS sky130_fd_pr__res_high_po w=1.41 l=20.48
.ends skipt_rf

.subckt skipt_core VDD VSS IBIAS REF IN XS OUT OS FB RM
XBIAS VDD VSS IBIAS PB PBT VCN IBUF skipt_bias
XFOL VDD VSS IBIAS PB PBT REF XS T skipt_follower
XXST VDD VSS IBIAS PB VCN VCP T IN GP GN skipt_xstage
XZM VDD VSS VCN VCP GP GN Z skipt_zmirror
XBUF VDD VSS IBUF Z OS OUT skipt_buffer
XRF FB RM VSS skipt_rf
XCZ ZC VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.46 pF, fc = 1/(2 pi Rf Cz) near 3 MHz with the Z parasitics
XRZ Z ZC VSS sky130_fd_pr__res_high_po w=0.35 l=8 $ 8 kOhm zero near 10 MHz lifts the transimpedance margin

.ends skipt_core
