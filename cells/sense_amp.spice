* =============================================================================
* sense_amp.spice  ML-feedback match-line sense amplifier
* =============================================================================

.subckt sense_amp ML G MLEN_B MLOFF MLRST TRIG MLSO VDD VSS

* feed
XMPE FA    MLEN_B VDD VDD sg13_lv_pmos w=2.0u  l=0.13u   ; I_ST falls with any drop on FA
XMPO F     MLOFF  FA  VDD sg13_lv_pmos w=1.5u  l=0.13u

* start and feedback
XMPS ML    VSS    F   VDD sg13_lv_pmos w=0.65u l=0.3u    ; I_ST 25 uA at ss_hot, more lifts V_MISS steeply at sf_cold
XMPF ML    G      F   VDD sg13_lv_pmos w=0.8u  l=0.13u   ; regeneration once G falls
XMPG G     ML     VDD VDD sg13_lv_pmos w=1.0u  l=0.13u   ; with MNG, V_SW 0.54 to 0.57 V at 1.08 V
XMNG G     ML     VSS VSS sg13_lv_nmos w=0.8u  l=0.13u

* trigger
* MPT is fed from FA, not F, so that TRIG holds its level after MLOFF.
XMPT TRIG  G      FA  VDD sg13_lv_pmos w=0.8u  l=0.13u   ; TRIG to 0.8 VDD 140 ps after G falls at ss_hot

* reset
XMNR ML    MLRST  VSS VSS sg13_lv_nmos w=0.5u  l=0.13u   ; clears a matched ML within the reset phase
XMNT TRIG  MLRST  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u   ; TRIG node is about 2 fF

* keeper
* A weak inverter from TRIGB holds TRIG at either level for as long as MLEN
* is held, because a miss word's TRIG otherwise floats and leaks up to a
* false match. Its current is set by long devices whose gates sit on the
* rails, so TRIGB carries only two minimum gates.
XMKN  TRIG  TRIGB  KN  VSS sg13_lv_nmos w=0.15u l=0.13u
XMKNL KN    VDD    VSS VSS sg13_lv_nmos w=0.15u l=1.0u    ; sinks MPT leakage at ff_hot, costs MPT a few uA
XMKP  TRIG  TRIGB  KP  VDD sg13_lv_pmos w=0.15u l=0.13u
XMKPL KP    VSS    VDD VDD sg13_lv_pmos w=0.15u l=1.0u    ; holds a matched TRIG after ML droops

* output
XMN1 TRIGB TRIG   VSS VSS sg13_lv_nmos w=0.6u  l=0.13u   ; low threshold, MLSO follows TRIG early
XMP1 TRIGB TRIG   VDD VDD sg13_lv_pmos w=0.4u  l=0.13u
XMN2 MLSO  TRIGB  VSS VSS sg13_lv_nmos w=0.4u  l=0.13u   ; MLSO fall is not timed
XMP2 MLSO  TRIGB  VDD VDD sg13_lv_pmos w=1.5u  l=0.13u   ; MLSO rise into the flip-flop D input

.ends sense_amp
