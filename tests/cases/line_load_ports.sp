* X2 gives leaf two nodes for its three ports.
.param cw=2f

.subckt leaf A B VSS
C1 A VSS 1f
C2 A B 0.5f
C3 B VSS 3e-15
.ends leaf

.subckt pair A B VSS n=1
X1 A B VSS leaf
XC A VSS cparasitic c={cw*n}
XM A B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends pair

X1 line other 0 pair n=3
X2 line
+ 0 leaf
