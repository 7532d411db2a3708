* =============================================================================
* sense_path.inc  Sense path of the sense and hold benches
* =============================================================================
* Expects the schedule parameters te1 (key), te2 (MLEN rises) and te0
* (MLEN falls) and tedge from the deck.

.include $ROOT/cells/periphery.spice
.include $ROOT/cells/load_word.spice
.include $ROOT/cells/sleep_buffer.spice
.include $ROOT/cells/driver_header.spice
.include $ROOT/cells/sense_filler.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* The miss word has its own supply for the energy figure, and the matched
* word for the peak feed current that the supply drops are bounded with.

VDD  vdda  0 {vdd}
VSS  vss  0 0
VMIS vddm 0 {vdd}
VMAT vmat 0 {vdd}
VBL  vbl  0 {vdd}

* -----------------------------------------------------------------------------
* Controller outputs
* -----------------------------------------------------------------------------

VMLEN  mlen_s  0 pwl(0 0 {te2} 0 {te2+tedge} {vdd} {te0} {vdd} {te0+tedge} 0)
VMLRST mlrst_s 0 pwl(0 {vdd} {te2} {vdd} {te2+tedge} 0)
VKEY1  key1_s  0 pwl(0 0 {te1} 0 {te1+tedge} {vdd})
VKEY2  key2_s  0 pwl(0 {vdd} {te1} {vdd} {te1+tedge} 0)

XBEN  mlen     mlen_s  vdda vss sg13g2_buf_1
XBRST rst_in   mlrst_s vdda vss sg13g2_buf_1
XBSLP sleep_in vss     vdda vss sg13g2_buf_1

* key digits 1 to 15 hold i mod 2
XBS1_0  sl1_in_0  key1_s vdda vss sg13g2_buf_1
XBS2_0  sl2_in_0  key2_s vdda vss sg13g2_buf_1
XBS1_1  sl1_in_1  vss    vdda vss sg13g2_buf_1
XBS2_1  sl2_in_1  vdda    vdda vss sg13g2_buf_1
XBS1_2  sl1_in_2  vdda    vdda vss sg13g2_buf_1
XBS2_2  sl2_in_2  vss    vdda vss sg13g2_buf_1
XBS1_3  sl1_in_3  vss    vdda vss sg13g2_buf_1
XBS2_3  sl2_in_3  vdda    vdda vss sg13g2_buf_1
XBS1_4  sl1_in_4  vdda    vdda vss sg13g2_buf_1
XBS2_4  sl2_in_4  vss    vdda vss sg13g2_buf_1
XBS1_5  sl1_in_5  vss    vdda vss sg13g2_buf_1
XBS2_5  sl2_in_5  vdda    vdda vss sg13g2_buf_1
XBS1_6  sl1_in_6  vdda    vdda vss sg13g2_buf_1
XBS2_6  sl2_in_6  vss    vdda vss sg13g2_buf_1
XBS1_7  sl1_in_7  vss    vdda vss sg13g2_buf_1
XBS2_7  sl2_in_7  vdda    vdda vss sg13g2_buf_1
XBS1_8  sl1_in_8  vdda    vdda vss sg13g2_buf_1
XBS2_8  sl2_in_8  vss    vdda vss sg13g2_buf_1
XBS1_9  sl1_in_9  vss    vdda vss sg13g2_buf_1
XBS2_9  sl2_in_9  vdda    vdda vss sg13g2_buf_1
XBS1_10 sl1_in_10 vdda    vdda vss sg13g2_buf_1
XBS2_10 sl2_in_10 vss    vdda vss sg13g2_buf_1
XBS1_11 sl1_in_11 vss    vdda vss sg13g2_buf_1
XBS2_11 sl2_in_11 vdda    vdda vss sg13g2_buf_1
XBS1_12 sl1_in_12 vdda    vdda vss sg13g2_buf_1
XBS2_12 sl2_in_12 vss    vdda vss sg13g2_buf_1
XBS1_13 sl1_in_13 vss    vdda vss sg13g2_buf_1
XBS2_13 sl2_in_13 vdda    vdda vss sg13g2_buf_1
XBS1_14 sl1_in_14 vdda    vdda vss sg13g2_buf_1
XBS2_14 sl2_in_14 vss    vdda vss sg13g2_buf_1
XBS1_15 sl1_in_15 vss    vdda vss sg13g2_buf_1
XBS2_15 sl2_in_15 vdda    vdda vss sg13g2_buf_1

* -----------------------------------------------------------------------------
* Drivers
* -----------------------------------------------------------------------------
* The search half of the macro's periphery, with the search-line drivers
* behind the macro's driver header and SLEEP held low. The write half only
* idles in a search, so it is left out, and the bit lines that cross the
* search half and the compare bands sit at VBL, as precharged.

XSLEEP sleep_in sleep_gate sleep_b vdda vss sleep_buffer
XDRIVE sleep_gate vddp vdda vss vdda vss driver_header

XSEARCH
+ sl1_in_0 sl1_in_1 sl1_in_2 sl1_in_3 sl1_in_4 sl1_in_5 sl1_in_6 sl1_in_7
+ sl1_in_8 sl1_in_9 sl1_in_10 sl1_in_11 sl1_in_12 sl1_in_13 sl1_in_14
+ sl1_in_15 sl2_in_0 sl2_in_1 sl2_in_2 sl2_in_3 sl2_in_4 sl2_in_5 sl2_in_6
+ sl2_in_7 sl2_in_8 sl2_in_9 sl2_in_10 sl2_in_11 sl2_in_12 sl2_in_13
+ sl2_in_14 sl2_in_15 mlen rst_in sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6
+ sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12 sl1_13 sl1_14 sl1_15 sl2_0 sl2_1
+ sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11 sl2_12 sl2_13
+ sl2_14 sl2_15 mlen_b mlrst vddp vdda vss vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ sleep_b search_periphery

* -----------------------------------------------------------------------------
* Words under test
* -----------------------------------------------------------------------------

XMATCH
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15
+ sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11
+ sl2_12 sl2_13 sl2_14 sl2_15
+ vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda
+ vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss
+ mlen_b mloff mlrst ml_match g_match trig_match mlso_match vmat vss
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl sleep_b word_sense

XMISS
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15
+ sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11
+ sl2_12 sl2_13 sl2_14 sl2_15
+ vdda vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda
+ vss vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss
+ mlen_b mloff mlrst ml_miss g_miss trig_miss mlso_miss vddm vss
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl sleep_b word_sense

XDUMMY
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15
+ sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11
+ sl2_12 sl2_13 sl2_14 sl2_15
+ mlen_b mlrst sleep_b ml_dummy trig_dummy mloff vdda vss dummy_sense

* switching-point probe
* A current into the miss word's ML, zero through the transient, is swept in
* a DC analysis after it, with every control line at its reset level. MNR
* then loads the line, and V_SW is read on that word's own inverter in the
* same mismatch sample.
IPRB vss ml_miss 0

* MLSO loads, flip-flop D input and wire
XFMATCH qm qmb vss mlso_match vdda vdda vss sg13g2_dfrbp_1
XFMISS  qs qsb vss mlso_miss  vdda vdda vss sg13g2_dfrbp_1
XCSM mlso_match vss cparasitic c=3f
XCSS mlso_miss  vss cparasitic c=3f

* -----------------------------------------------------------------------------
* Rows not held
* -----------------------------------------------------------------------------
* Fourteen words stand in for the rest of the array, so that every search
* and control line carries 17 rows, and the two words under test get their
* cell pairs' share of the search lines and their fillers. Bit lines sit at
* VBL, as precharged.

XLOAD
+ mlen_b mloff mlrst sleep_b vdda vss sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5
+ sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12 sl1_13 sl1_14 sl1_15 sl2_0
+ sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11 sl2_12
+ sl2_13 sl2_14 sl2_15 vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl load_word words=14

XPAIRS
+ vss sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10
+ sl1_11 sl1_12 sl1_13 sl1_14 sl1_15 sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5
+ sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11 sl2_12 sl2_13 sl2_14 sl2_15 vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl load_pairs rows=2

XFILLM mlen_b mloff mlrst sleep_b vdda vss sense_filler
XFILLS mlen_b mloff mlrst sleep_b vddm vss sense_filler
