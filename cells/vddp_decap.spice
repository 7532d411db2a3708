* =============================================================================
* vddp_decap.spice  Decoupling of the driver supply, one digit column
* =============================================================================
* pMOS in inversion, gate on VSS and its own n-well on VDDP. Its gate leaks a
* tenth of an nMOS capacitor's at ff_hot, and only while VDDP is up, because
* VDDP collapses in sleep. SLIN and the bit lines cross on their way up.

.subckt vddp_decap VDDP VSS SLIN1 SLIN2 BL1 BLB1 BL2 BLB2

XMC VDDP VSS VDDP VDDP sg13_lv_pmos w=32.0u l=2.0u ng=16   ; 0.78 pF, a sixteenth of the decoupling, in 2 um fingers across the digit

.ends vddp_decap
