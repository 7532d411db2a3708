* =============================================================================
* driver_header.spice  Header of the search, word-line and write drivers
* =============================================================================
* VSS, VDDA and VSSA climb through to the word-line column and touch no
* device here.

.subckt driver_header SLEEP VDDP VDD VSS VDDA VSSA

* The decoupling on VDDP (vddp_decap, 1.2 pF in each digit column) carries
* a search's or a precharge's charge, and the header only restores it within
* the 10 ns slot. At 24 um and 1.2 pF a column, VDDP fell 8.2% of VDD at
* ss_hot in a precharge; at 64 um it is held near 6.5%, for about 0.1 uA
* more standby at ff_hot (2.4 nA/um of off current at L 0.3 um).
XMPH VDDP SLEEP VDD VDD sg13_lv_pmos w=64.0u l=0.3u ng=16

.ends driver_header
