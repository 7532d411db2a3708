* =============================================================================
* wl_driver.spice  Word-line buffer for 64 access gates
* =============================================================================
* Load: 64 access gates (0.30/0.13) and 10 fF of wire, about 40 fF.

.subckt wl_driver IN WL VDD VSS

* input stage
XMN1 MID IN  VSS VSS sg13_lv_nmos w=0.42u l=0.13u   ; light load on the kit buffer
XMP1 MID IN  VDD VDD sg13_lv_pmos w=0.84u l=0.13u

* output stage
XMN2 WL  MID VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=2   ; WL low edge ends the write, not timed; two fingers fit under the rails
XMP2 WL  MID VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=3   ; WL rise starts the write, 10-90% in 0.14 ns at sf_cold; three fingers fit under the rails

.ends wl_driver
