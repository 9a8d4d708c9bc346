* SKIPT transimpedance amplifier

* Core with the second gain at Rf's lower end and the DAC at IN
* The bias current reaches the core through the DAC's pin resistor.
.subckt skipt_analog VDD VSS IBIAS REF IN OUT GAIN DACEN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ B0 B1 B2 B3
XCORE VDD VSS NB REF IN IN OUT OUT OUT RM skipt_core
XGAIN VDD VSS RM IN GAIN skipt_gain
XDAC VDD VSS IBIAS NB IN DACEN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3 skipt_dac
.ends skipt_analog

* Amplifier as every testbench runs it, each control line at its reset level
.subckt skipt_tia VDD VSS IBIAS REF IN OUT
XANALOG VDD VSS IBIAS REF IN OUT VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ skipt_analog
.ends skipt_tia
