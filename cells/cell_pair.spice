* =============================================================================
* cell_pair.spice  Both cells of one digit, D1 over D2
* =============================================================================
* SL1 and SL2 cross the pair on their way to the compare stack below it and
* touch no device here.

.include bitcell.spice

.subckt cell_pair WL BL1 BLB1 BL2 BLB2 D1 D2 VDDA VSSA VDD VSS SL1 SL2

XD1 WL BL1 BLB1 D1 VDDA VSSA VDD VSS bitcell
XD2 WL BL2 BLB2 D2 VDDA VSSA VDD VSS bitcell

.ends cell_pair
