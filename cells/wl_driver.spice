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
* The drawn word line carries 64 access gates and two Metal2 lines across
* the 16 cell pairs. At 2.4 um it reached half swing 263 ps after the pin at
* ss_hot and the write took 1.04 ns; twice the width brings it to 0.93 ns.
XMP2 WL  MID VDD VDD sg13_lv_pmos w=4.80u l=0.13u ng=6   ; WL rise starts the write; six fingers fit under the rails

.ends wl_driver
