* =============================================================================
* mloff_driver.spice  Dummy trigger to MLOFF for 17 feeds
* =============================================================================

.subckt mloff_driver TRIG MLOFF VDD VSS

* input stage
XMN1 MID TRIG VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; light load on the dummy TRIG
XMP1 MID TRIG VDD VDD sg13_lv_pmos w=0.5u l=0.13u   ; low threshold, acts early on a rising TRIG

* output stage, 17 MPO gates and 14 fF of wire, about 55 fF
XMN2 MLOFF MID VSS VSS sg13_lv_nmos w=1.0u l=0.13u   ; release edge is not timed
XMP2 MLOFF MID VDD VDD sg13_lv_pmos w=4.0u l=0.13u   ; MLOFF rise sets part of the dummy lag

.ends mloff_driver
