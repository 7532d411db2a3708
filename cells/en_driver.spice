* =============================================================================
* en_driver.spice  MLEN to MLEN_B for 17 sense amplifiers
* =============================================================================
* Inverting, so that a rising MLEN at the pin turns every feed on through
* the nMOS, which is the faster edge. MLRST and SLEEP_B cross it on their
* way up the sense column.

.subckt en_driver IN OUT VDD VSS MLRST SLEEP_B

* input stage
XMN1 MID IN  VSS VSS sg13_lv_nmos w=3.0u  l=0.13u ng=2   ; MID falls first on the timed edge
XMP1 MID IN  VDD VDD sg13_lv_pmos w=1.0u  l=0.13u

* middle stage
XMN2 MIDB MID VSS VSS sg13_lv_nmos w=1.0u  l=0.13u   ; skewed toward the rising MIDB
XMP2 MIDB MID VDD VDD sg13_lv_pmos w=6.0u  l=0.13u ng=4   ; off in sleep, where its width costs most standby

* output stage, 17 MPE gates and the drawn line
* The drawn MLEN_B crosses 17 amplifiers and fillers, 29 fF of wire against
* the 14 fF once estimated, and the drawn sense rows add about 30 ps of their
* own at ss_hot. The timed stages are one and a half to three times as wide
* as before, which brings the search time at ss_hot back to 1.62 ns.
XMN3 OUT MIDB VSS VSS sg13_lv_nmos w=10.0u l=0.13u ng=4   ; MLEN_B falls within the t_EN budget
XMP3 OUT MIDB VDD VDD sg13_lv_pmos w=6.0u  l=0.13u ng=2   ; turn-off edge is not timed

.ends en_driver
