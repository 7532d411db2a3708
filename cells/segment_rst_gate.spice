* =============================================================================
* segment_rst_gate.spice  MLRST OR NOT segment enable, ahead of rst_driver
* =============================================================================
* Load: one rst_driver input, about 2 fF. A disabled segment holds its match
* lines and trigger nodes in reset.

.subckt segment_rst_gate MLRST EN OUT VDD VSS

* enable inverter, static
XMN1 ENB EN    VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP1 ENB EN    VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* NOR of MLRST and ENB
* ENB sits next to VDD, so that in a disabled segment a toggling MLRST never
* connects the pMOS stack to the supply.
XMN2 MID MLRST VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; MLRST rise starts the reset, not timed
XMN3 MID ENB   VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; holds MID low when disabled
XMP2 P1  ENB   VDD VDD sg13_lv_pmos w=2.0u l=0.13u   ; series pair, MID rise is the release edge
XMP3 MID MLRST P1  VDD sg13_lv_pmos w=2.0u l=0.13u

* output stage
XMN4 OUT MID   VSS VSS sg13_lv_nmos w=1.0u l=0.13u   ; OUT fall releases the reset
XMP4 OUT MID   VDD VDD sg13_lv_pmos w=1.0u l=0.13u

.ends segment_rst_gate
