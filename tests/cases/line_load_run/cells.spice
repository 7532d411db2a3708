* Extracted stand-in for line_load::run_netlist: leaf carries 4 fF.
.subckt leaf A VSS
C1 A VSS 1f
C2 A VSS 3f
.ends leaf
