* =============================================================================
* driver_header.spice  Header of the search, word-line and write drivers
* =============================================================================
* VSS, VDDA and VSSA climb through to the word-line column and touch no
* device here.

.subckt driver_header SLEEP VDDP VDD VSS VDDA VSSA

* The decoupling on VDDP (vddp_decap, 0.78 pF in each digit column) carries
* a search's or a precharge's charge, and the header restores it within the
* slot and charges it at wake-up. At 64 um and 1.2 pF a column, VDDP fell 7.0%
* of VDD in a precharge at ss_hot but took over 10 ns to come within 30 mV of
* VDD after sleep. At 112 um and 0.78 pF it falls about 7% and recovers
* about 2.5 times faster, for 0.09 uA more standby at ff_hot (1.9 nA/um of
* off current at L 0.3 um, the lowest for its drive of the lengths tried).
XMPH VDDP SLEEP VDD VDD sg13_lv_pmos w=112.0u l=0.3u ng=28

.ends driver_header
