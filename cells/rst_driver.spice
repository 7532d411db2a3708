* =============================================================================
* rst_driver.spice  MLRST buffer for 17 sense amplifiers
* =============================================================================

* MLEN crosses it on its way up to en_driver.
.subckt rst_driver IN OUT VDD VSS MLEN

* input stage
XMN1 MID IN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP1 MID IN  VDD VDD sg13_lv_pmos w=1.0u l=0.13u

* output stage, 34 reset gates and the drawn line
XMN2 OUT MID VSS VSS sg13_lv_nmos w=2.0u l=0.13u   ; release edge sets when the feed can start
XMP2 OUT MID VDD VDD sg13_lv_pmos w=4.0u l=0.13u

.ends rst_driver
