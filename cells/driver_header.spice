* =============================================================================
* driver_header.spice  Header of the search, word-line and write drivers
* =============================================================================

.subckt driver_header SLEEP VDDP VDD

XMPH VDDP SLEEP VDD VDD sg13_lv_pmos w=24.0u l=0.3u ng=8

.ends driver_header
