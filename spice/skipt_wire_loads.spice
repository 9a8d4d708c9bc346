* SKIPT estimated wire loads
* Schematic runs only. The caps are ideal, so they stay out of skipt_core, whose netlist is the
* LVS source. The testbench connects them to the core's inner nets by their path names
* (XCORE.T), which ngspice gives those nets when it flattens the core.
.subckt skipt_wire_loads T GP GN Z IN OUT VSS
CWT T VSS 10f
CWGP GP VSS 20f
CWGN GN VSS 20f
CWZ Z VSS 30f
CWIN IN VSS 50f
CWOUT OUT VSS 50f
.ends skipt_wire_loads
