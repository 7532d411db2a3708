* =============================================================================
* mloff_driver.spice  Dummy trigger to MLOFF for 17 feeds
* =============================================================================

.subckt mloff_driver TRIG SLEEP_B MLOFF VDD VSS

* input stage
XMN1  MID   TRIG    VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; light load on the dummy TRIG
XMP1  MID   TRIG    VDD VDD sg13_lv_pmos w=0.5u l=0.13u   ; low threshold, acts early on a rising TRIG

* output stage, 17 MPO gates and 14 fF of wire, about 55 fF
* A NAND with SLEEP_B holds MLOFF high in sleep, so MPE and MPO are both off
* in every feed. Only the untimed release edge goes through the series pairs.
XMP2  MLOFF MID     VDD VDD sg13_lv_pmos w=4.0u l=0.13u   ; MLOFF rise sets part of the dummy lag
XMP2S MLOFF SLEEP_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u   ; holds MLOFF against leakage alone
* The pull-down holds MLOFF low as the feeds start, while 17 MPO gates
* couple their rising FA nodes into it. One series pair of 1 um let that bump
* rise 25 mV over the single 1 um nMOS that it replaced (256 against 232 mV,
* power bench at tt), so two pairs side by side hold it as that nMOS did
* (225 mV); each device stays 1 um wide, the height of the amplifier's nMOS
* row.
XMN2  MLOFF MID     N2  VSS sg13_lv_nmos w=1.0u l=0.13u   ; first pair, release edge not timed
XMN2S N2    SLEEP_B VSS VSS sg13_lv_nmos w=1.0u l=0.13u   ; cut in sleep
XMN2T VSS   SLEEP_B N2B VSS sg13_lv_nmos w=1.0u l=0.13u   ; second pair, mirrored about the shared VSS
XMN2B N2B   MID   MLOFF VSS sg13_lv_nmos w=1.0u l=0.13u   ; second pair's input device

.ends mloff_driver
