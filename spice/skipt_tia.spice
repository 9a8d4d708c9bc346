* SKIPT transimpedance amplifier
.subckt skipt_tia VDD VSS IBIAS REF IN OUT
XCORE VDD VSS IBIAS REF IN IN OUT OUT OUT skipt_core
XLOADS XCORE.T XCORE.GP XCORE.GN XCORE.Z IN OUT VSS skipt_wire_loads
.ends skipt_tia
