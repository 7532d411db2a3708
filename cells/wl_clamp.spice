* =============================================================================
* wl_clamp.spice  Word-line hold of the sleep mode
* =============================================================================
* In sleep VDDP collapses to tens of millivolts, so the word-line driver's
* pull-down has only VDDP on its gate, and its word line floats up to 48 mV
* at ff_hot. Every access device of the row then sees a gate-source voltage
* of only -30 mV against the floating bit lines.

.subckt wl_clamp WL SLEEP VSS

XMN WL SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u   ; sinks only the collapsed driver's leakage

.ends wl_clamp
