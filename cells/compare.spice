* =============================================================================
* compare.spice  Two-leg NOR compare stack of one digit
* =============================================================================

.subckt compare ML SL1 SL2 D1 D2 VSS

* leg 1
XMS1 ML SL1 N1  VSS sg13_lv_nmos w=0.4u l=0.13u   ; R_LEG sets V_MISS, drain loads C_ML
XMD1 N1 D1  VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* leg 2
XMS2 ML SL2 N2  VSS sg13_lv_nmos w=0.4u l=0.13u
XMD2 N2 D2  VSS VSS sg13_lv_nmos w=0.4u l=0.13u

.ends compare
