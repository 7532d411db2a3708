* =============================================================================
* search_path.inc  Drivers, controller edges and load rows of the model decks
* =============================================================================
* Expects te (MLEN rises and MLRST falls at the controller) and tedge. The
* key, digit i = i mod 2, is static, so the search lines sit at their levels
* long before MLEN. The deck includes periphery.spice, load_word.spice and
* sense_filler.spice, and ties the bit lines to VBL, as precharged.

* -----------------------------------------------------------------------------
* Supplies and controller outputs
* -----------------------------------------------------------------------------

VDD vdd 0 {vdd}
VSS vss 0 0
VBL vbl 0 {vdd}

VMLEN  mlen_s  0 pwl(0 0 {te} 0 {te+tedge} {vdd})
VMLRST mlrst_s 0 pwl(0 {vdd} {te} {vdd} {te+tedge} 0)

XBEN  mlen     mlen_s  vdd vss sg13g2_buf_1
XBRST rst_in   mlrst_s vdd vss sg13g2_buf_1
XBSLP sleep_in vss     vdd vss sg13g2_buf_1

* -----------------------------------------------------------------------------
* Drivers
* -----------------------------------------------------------------------------
* The search-line drivers sit behind the macro's driver header, SLEEP low.

XSLEEP sleep_in sleep_gate sleep_b vdd vss sleep_buffer
XDRIVE sleep_gate vddp vdd vss vdd vss driver_header

XSEARCH
+ vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vss vdd vss
+ vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd mlen rst_in sl1_0 sl1_1
+ sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12 sl1_13
+ sl1_14 sl1_15 sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9
+ sl2_10 sl2_11 sl2_12 sl2_13 sl2_14 sl2_15 mlen_b mlrst vddp vdd vss vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl sleep_b search_periphery
