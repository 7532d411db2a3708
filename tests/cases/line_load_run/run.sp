* Known answer for line_load::run_netlist: line carries 7 fF, 4 fF of them
* from the extracted leaf in cells.spice, whose definition of leaf the one
* below must not replace (it would give 100 fF).
.include cells.spice

.subckt leaf A VSS
C1 A VSS 100f
.ends leaf

X1 line 0 leaf
XC line 0 cparasitic c=3f
.end
