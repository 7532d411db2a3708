* =============================================================================
* array_switch.spice  Array rail header, footer and retention clamps
* =============================================================================

.subckt array_switch SLEEP SLEEP_B VDDA VSSA VDD VSS

* header and footer, on while awake
XMPH VDDA SLEEP   VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XMNF VSSA SLEEP_B VSS VSS sg13_lv_nmos w=4.0u l=0.13u

* retention clamps
XMPC VDDA VDDA    VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMNC VSSA VSSA    VSS VSS sg13_lv_nmos w=1.0u l=0.13u

.ends array_switch
