* =============================================================================
* write_driver.spice  Write driver and precharge of one BL pair
* =============================================================================
* Each bit line is the output of a NAND of WE and its data. With WE low both
* lines are pulled to VDD (precharge), and with WE high the line whose data
* is 0 is pulled down through the series pair.

.subckt write_driver WE DATA BL BLB VDD VSS

* enable buffer
XMN1 WEB  WE    VSS  VSS sg13_lv_nmos w=0.30u l=0.13u   ; WE pin carries 32 drivers, keep the input small
XMP1 WEB  WE    VDD  VDD sg13_lv_pmos w=0.60u l=0.13u
XMN2 WEI  WEB   VSS  VSS sg13_lv_nmos w=0.60u l=0.13u   ; four NAND gates, about 5 fF
XMP2 WEI  WEB   VDD  VDD sg13_lv_pmos w=1.20u l=0.13u

* data inverter
XMN3 DATAB DATA VSS  VSS sg13_lv_nmos w=0.30u l=0.13u   ; one NAND gate pair
XMP3 DATAB DATA VDD  VDD sg13_lv_pmos w=0.60u l=0.13u

* BL, low when WE and not DATA
XMN4 BL   WEI   NBL  VSS sg13_lv_nmos w=1.00u l=0.13u   ; BL falls in 0.18 ns at sf_cold, well inside the 2.5 ns set-up
XMN5 NBL  DATAB VSS  VSS sg13_lv_nmos w=1.00u l=0.13u   ; series pair, stack at half strength still twice the access device
XMP4 BL   WEI   VDD  VDD sg13_lv_pmos w=0.80u l=0.13u   ; precharge, restores BL within one edge
XMP5 BL   DATAB VDD  VDD sg13_lv_pmos w=0.80u l=0.13u   ; holds BL high while written 1

* BLB, low when WE and DATA
XMN6 BLB  WEI   NBLB VSS sg13_lv_nmos w=1.00u l=0.13u
XMN7 NBLB DATA  VSS  VSS sg13_lv_nmos w=1.00u l=0.13u
XMP6 BLB  WEI   VDD  VDD sg13_lv_pmos w=0.80u l=0.13u
XMP7 BLB  DATA  VDD  VDD sg13_lv_pmos w=0.80u l=0.13u

.ends write_driver
