* =============================================================================
* write_column.spice  Write drivers and precharge of one digit column
* =============================================================================
* SLIN1 and SLIN2 cross on their way up to sl_column.

.include write_driver.spice

.subckt write_column WE DATA1 DATA2 BL1 BLB1 BL2 BLB2 VDDP VSS SLIN1 SLIN2

XWD1 WE DATA1 BL1 BLB1 VDDP VSS write_driver
XWD2 WE DATA2 BL2 BLB2 VDDP VSS write_driver

.ends write_column
