* =============================================================================
* bitcell.spice  6T storage cell of one digit half
* =============================================================================
* Never read through the bit lines, and every write selects all 32 cells of
* the row, so the cell is sized for write margin and hold alone. The access
* device is twice the pull-up, as in "Design and Implementation of power
* efficient TCAM", Section III (write operation).

.subckt bitcell WL BL BLB Q VDDA VSSA VDD VSS

* cross-coupled pair
* The sources sit on the array rails and the bodies on the n-well (VDD) and
* the substrate (VSS), so that in sleep both off devices see a back bias.
XMP1 Q   QB  VDDA VDD sg13_lv_pmos w=0.15u l=0.13u   ; minimum pull-up, loses to the access device on a write
XMN1 Q   QB  VSSA VSS sg13_lv_nmos w=0.30u l=0.13u   ; as wide as the access device, no read so no cell ratio
XMP2 QB  Q   VDDA VDD sg13_lv_pmos w=0.15u l=0.13u
XMN2 QB  Q   VSSA VSS sg13_lv_nmos w=0.30u l=0.13u

* access devices
XMA1 BL  WL  Q   VSS sg13_lv_nmos w=0.30u l=0.13u   ; twice the pull-up for write margin
XMA2 BLB WL  QB  VSS sg13_lv_nmos w=0.30u l=0.13u

.ends bitcell
