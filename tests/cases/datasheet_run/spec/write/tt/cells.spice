* The cells of bench write
* bitcell
.subckt bitcell WL BL BLB Q VDD VSS
.ends
* wl_driver
