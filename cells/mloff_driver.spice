* =============================================================================
* mloff_driver.spice  Dummy trigger to MLOFF for 17 feeds
* =============================================================================

.subckt mloff_driver TRIG SLEEP_B MLOFF VDD VSS

* input stage
XMN1  MID   TRIG    VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; light load on the dummy TRIG
XMP1  MID   TRIG    VDD VDD sg13_lv_pmos w=0.5u l=0.13u   ; low threshold, acts early on a rising TRIG

* output stage, 17 MPO gates and 14 fF of wire, about 55 fF
* A NAND with SLEEP_B holds MLOFF high in sleep, so MPE and MPO are both off
* in every feed. Only the untimed release edge goes through the series pair.
XMP2  MLOFF MID     VDD VDD sg13_lv_pmos w=4.0u l=0.13u   ; MLOFF rise sets part of the dummy lag
XMP2S MLOFF SLEEP_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u   ; holds MLOFF against leakage alone
XMN2  MLOFF MID     N2  VSS sg13_lv_nmos w=1.0u l=0.13u   ; release edge is not timed
XMN2S N2    SLEEP_B VSS VSS sg13_lv_nmos w=1.0u l=0.13u   ; releases 55 fF well inside the reset phase

.ends mloff_driver
