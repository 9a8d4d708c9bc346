* SKIPT transimpedance amplifier
.subckt skipt_tia VDD VSS IBIAS REF IN OUT
XCORE VDD VSS IBIAS REF IN IN OUT OUT OUT IN skipt_core
.ends skipt_tia
