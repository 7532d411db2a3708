* =============================================================================
* sl_column.spice  Search-line drivers of one digit column
* =============================================================================
* The bit lines cross on their way up from write_column, and SLEEP_B runs
* along the column band to the sense column.

.include sl_driver.spice

.subckt sl_column SLIN1 SLIN2 SL1 SL2 VDDP VSS BL1 BLB1 BL2 BLB2 SLEEP_B

XSD1 SLIN1 SL1 VDDP VSS sl_driver
XSD2 SLIN2 SL2 VDDP VSS sl_driver

.ends sl_column
