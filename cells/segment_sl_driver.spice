* =============================================================================
* segment_sl_driver.spice  Local search-line buffer gated by segment enable
* =============================================================================
* Load: 17 compare SL gates (0.4/0.13) and 14 fF of wire, about 30 fF. SL is
* IN AND EN, so a disabled segment holds every digit masked.

.subckt segment_sl_driver IN EN SL VDD VSS

* NAND of IN and EN
* EN sits next to MID, so that in a disabled segment a toggling global line
* only moves the stack node between the nMOS and never draws from VDD.
XMN1 MID EN  N1  VSS sg13_lv_nmos w=0.84u l=0.13u   ; series pair, each twice MN1 of sl_driver
XMN2 N1  IN  VSS VSS sg13_lv_nmos w=0.84u l=0.13u
XMP1 MID IN  VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMP2 MID EN  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u   ; holds MID high when disabled, never timed, light on the SEGEN line

* output stage
XMN3 SL  MID VSS VSS sg13_lv_nmos w=1.0u  l=0.13u
XMP3 SL  MID VDD VDD sg13_lv_pmos w=2.0u  l=0.13u

.ends segment_sl_driver
