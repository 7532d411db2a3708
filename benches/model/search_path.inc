* =============================================================================
* search_path.inc  Drivers, controller edges and load rows of the model decks
* =============================================================================
* Expects te (MLEN rises and MLRST falls at the controller) and tedge. The
* key, digit i = i mod 2, is static, so the search lines sit at their levels
* long before MLEN. The deck includes periphery.spice and load_word.spice.

* -----------------------------------------------------------------------------
* Supplies and controller outputs
* -----------------------------------------------------------------------------

VDD vdd 0 {vdd}
VSS vss 0 0

VMLEN  mlen_s  0 pwl(0 0 {te} 0 {te+tedge} {vdd})
VMLRST mlrst_s 0 pwl(0 {vdd} {te} {vdd} {te+tedge} 0)

XBEN  mlen     mlen_s  vdd vss sg13g2_buf_1
XBRST rst_in   mlrst_s vdd vss sg13g2_buf_1
XBSLP sleep_in vss     vdd vss sg13g2_buf_1

* -----------------------------------------------------------------------------
* Drivers and line wires
* -----------------------------------------------------------------------------
* The search-line drivers sit behind the macro's driver header, SLEEP low.

XSLEEP sleep_in sleep_gate sleep_b vdd vss sleep_buffer
XDRIVE sleep_gate vddp vdd driver_header

XSEARCH
+ vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss
+ vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd
+ mlen rst_in
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15
+ sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11
+ sl2_12 sl2_13 sl2_14 sl2_15
+ mlen_b mlrst mloff vddp vdd vss
+ search_periphery

* -----------------------------------------------------------------------------
* Load rows
* -----------------------------------------------------------------------------
* A data word that is not simulated, with its bit lines precharged.

.subckt load_row
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15
+ SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7 SL2_8 SL2_9 SL2_10 SL2_11
+ SL2_12 SL2_13 SL2_14 SL2_15
+ MLEN_B MLOFF MLRST VDD VSS
XLOAD
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15
+ SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7 SL2_8 SL2_9 SL2_10 SL2_11
+ SL2_12 SL2_13 SL2_14 SL2_15
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ MLEN_B MLOFF MLRST VDD VSS load_word
.ends load_row
