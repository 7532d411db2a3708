* =============================================================================
* sl_driver.spice  Search-line buffer for 17 rows
* =============================================================================
* Load: 17 compare SL gates (0.4/0.13) and 14 fF of wire, about 30 fF.

.subckt sl_driver IN SL VDD VSS

* input stage
XMN1 MID IN  VSS VSS sg13_lv_nmos w=0.42u l=0.13u   ; light load on the kit buffer
XMP1 MID IN  VDD VDD sg13_lv_pmos w=0.84u l=0.13u

* output stage
XMN2 SL  MID VSS VSS sg13_lv_nmos w=1.0u  l=0.13u   ; 30 fF in about 40 ps at ss_hot
XMP2 SL  MID VDD VDD sg13_lv_pmos w=2.0u  l=0.13u

.ends sl_driver
