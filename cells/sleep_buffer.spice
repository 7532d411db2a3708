* =============================================================================
* sleep_buffer.spice  SLEEP pin to the switch and clamp gates
* =============================================================================
* Always on. SLEEP turns the pMOS headers off, SLEEP_B the nMOS footer and
* the MLOFF hold of the dummy.

.subckt sleep_buffer IN SLEEP SLEEP_B VDD VSS

* input stage
XMN1 SLEEP_B IN      VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; footer gate and one dummy NAND
XMP1 SLEEP_B IN      VDD VDD sg13_lv_pmos w=1.0u l=0.13u

* output stage, header gates
XMN2 SLEEP   SLEEP_B VSS VSS sg13_lv_nmos w=1.0u l=0.13u   ; turns the headers on at wake-up
XMP2 SLEEP   SLEEP_B VDD VDD sg13_lv_pmos w=2.0u l=0.13u

.ends sleep_buffer
