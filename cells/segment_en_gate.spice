* =============================================================================
* segment_en_gate.spice  MLEN AND segment enable, ahead of en_driver
* =============================================================================
* Load: one en_driver input, about 3 fF. A disabled segment keeps its local
* MLEN low, so its feeds stay off and its dummy never needs to trip.

.subckt segment_en_gate MLEN EN OUT VDD VSS

* NAND of MLEN and EN
* MLEN sits next to MID, because EN is static and keeps the stack node low
* in an enabled segment, so the timed edge discharges MID alone. In a
* disabled segment the stack node then charges once a search, well under
* a femtojoule.
XMN1 MID MLEN N1  VSS sg13_lv_nmos w=1.5u  l=0.13u   ; MID falls on the timed MLEN edge, 1.5 um saves 25 ps at ss_hot over 1.0 um
XMN2 N1  EN   VSS VSS sg13_lv_nmos w=1.5u  l=0.13u
XMP1 MID MLEN VDD VDD sg13_lv_pmos w=1.0u  l=0.13u   ; MLEN fall is not timed
XMP2 MID EN   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u   ; holds MID high when disabled, never timed

* output stage
XMN3 OUT MID  VSS VSS sg13_lv_nmos w=0.7u  l=0.13u
XMP3 OUT MID  VDD VDD sg13_lv_pmos w=2.0u  l=0.13u   ; OUT rise is the timed edge into en_driver

.ends segment_en_gate
