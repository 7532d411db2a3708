Wramsa sense path, matched, one-digit-miss and dummy word

* =============================================================================
* sense.sp  Search timing, trigger margin and miss-word energy
* =============================================================================

.include sg13g2_stdcell.spice
.include $ROOT/cells/load_word.spice

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------
* 400 MHz controller, four edges a search, e0 at 0 ns. XMATCH stores digit
* i as i mod 2 and XMISS differs in digit 0. The key at e1 has digit 0 at 0,
* so XMATCH matches and XMISS misses one digit. Before e1 the key digit is 1,
* which XMISS matches.

.param tedge = 50p
.param te1   = 2.5n
.param te2   = 5.0n
.param te0   = 10.0n

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* The miss word has its own supply for the energy figure.

VDD  vdda  0 {vdd}
VSS  vss  0 0
VMIS vddm 0 {vdd}

* -----------------------------------------------------------------------------
* Controller outputs
* -----------------------------------------------------------------------------

VMLEN  mlen_s  0 pwl(0 0 {te2} 0 {te2+tedge} {vdd} {te0} {vdd} {te0+tedge} 0)
VMLRST mlrst_s 0 pwl(0 {vdd} {te2} {vdd} {te2+tedge} 0)
VKEY1  key1_s  0 pwl(0 0 {te1} 0 {te1+tedge} {vdd})
VKEY2  key2_s  0 pwl(0 {vdd} {te1} {vdd} {te1+tedge} 0)

XBEN  mlen  mlen_s  vdda vss sg13g2_buf_1
XBRST rst_in mlrst_s vdda vss sg13g2_buf_1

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
* Drivers and line loads
* -----------------------------------------------------------------------------

XEN  mlen   mlen_b vdda vss en_driver
XRST rst_in mlrst  vdda vss rst_driver

XSD1_0  sl1_in_0  sl1_0  vdda vss sl_driver
XSD2_0  sl2_in_0  sl2_0  vdda vss sl_driver
XSD1_1  sl1_in_1  sl1_1  vdda vss sl_driver
XSD2_1  sl2_in_1  sl2_1  vdda vss sl_driver
XSD1_2  sl1_in_2  sl1_2  vdda vss sl_driver
XSD2_2  sl2_in_2  sl2_2  vdda vss sl_driver
XSD1_3  sl1_in_3  sl1_3  vdda vss sl_driver
XSD2_3  sl2_in_3  sl2_3  vdda vss sl_driver
XSD1_4  sl1_in_4  sl1_4  vdda vss sl_driver
XSD2_4  sl2_in_4  sl2_4  vdda vss sl_driver
XSD1_5  sl1_in_5  sl1_5  vdda vss sl_driver
XSD2_5  sl2_in_5  sl2_5  vdda vss sl_driver
XSD1_6  sl1_in_6  sl1_6  vdda vss sl_driver
XSD2_6  sl2_in_6  sl2_6  vdda vss sl_driver
XSD1_7  sl1_in_7  sl1_7  vdda vss sl_driver
XSD2_7  sl2_in_7  sl2_7  vdda vss sl_driver
XSD1_8  sl1_in_8  sl1_8  vdda vss sl_driver
XSD2_8  sl2_in_8  sl2_8  vdda vss sl_driver
XSD1_9  sl1_in_9  sl1_9  vdda vss sl_driver
XSD2_9  sl2_in_9  sl2_9  vdda vss sl_driver
XSD1_10 sl1_in_10 sl1_10 vdda vss sl_driver
XSD2_10 sl2_in_10 sl2_10 vdda vss sl_driver
XSD1_11 sl1_in_11 sl1_11 vdda vss sl_driver
XSD2_11 sl2_in_11 sl2_11 vdda vss sl_driver
XSD1_12 sl1_in_12 sl1_12 vdda vss sl_driver
XSD2_12 sl2_in_12 sl2_12 vdda vss sl_driver
XSD1_13 sl1_in_13 sl1_13 vdda vss sl_driver
XSD2_13 sl2_in_13 sl2_13 vdda vss sl_driver
XSD1_14 sl1_in_14 sl1_14 vdda vss sl_driver
XSD2_14 sl2_in_14 sl2_14 vdda vss sl_driver
XSD1_15 sl1_in_15 sl1_15 vdda vss sl_driver
XSD2_15 sl2_in_15 sl2_15 vdda vss sl_driver

XCS1_0  sl1_0  vss cparasitic c=14f
XCS2_0  sl2_0  vss cparasitic c=14f
XCS1_1  sl1_1  vss cparasitic c=14f
XCS2_1  sl2_1  vss cparasitic c=14f
XCS1_2  sl1_2  vss cparasitic c=14f
XCS2_2  sl2_2  vss cparasitic c=14f
XCS1_3  sl1_3  vss cparasitic c=14f
XCS2_3  sl2_3  vss cparasitic c=14f
XCS1_4  sl1_4  vss cparasitic c=14f
XCS2_4  sl2_4  vss cparasitic c=14f
XCS1_5  sl1_5  vss cparasitic c=14f
XCS2_5  sl2_5  vss cparasitic c=14f
XCS1_6  sl1_6  vss cparasitic c=14f
XCS2_6  sl2_6  vss cparasitic c=14f
XCS1_7  sl1_7  vss cparasitic c=14f
XCS2_7  sl2_7  vss cparasitic c=14f
XCS1_8  sl1_8  vss cparasitic c=14f
XCS2_8  sl2_8  vss cparasitic c=14f
XCS1_9  sl1_9  vss cparasitic c=14f
XCS2_9  sl2_9  vss cparasitic c=14f
XCS1_10 sl1_10 vss cparasitic c=14f
XCS2_10 sl2_10 vss cparasitic c=14f
XCS1_11 sl1_11 vss cparasitic c=14f
XCS2_11 sl2_11 vss cparasitic c=14f
XCS1_12 sl1_12 vss cparasitic c=14f
XCS2_12 sl2_12 vss cparasitic c=14f
XCS1_13 sl1_13 vss cparasitic c=14f
XCS2_13 sl2_13 vss cparasitic c=14f
XCS1_14 sl1_14 vss cparasitic c=14f
XCS2_14 sl2_14 vss cparasitic c=14f
XCS1_15 sl1_15 vss cparasitic c=14f
XCS2_15 sl2_15 vss cparasitic c=14f
XCEN  mlen_b vss cparasitic c=14f
XCRST mlrst  vss cparasitic c=14f
XCOFF mloff  vss cparasitic c=14f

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
+ mlen_b mloff mlrst ml_match trig_match mlso_match vdda vss word_sense

XMISS
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15
+ sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11
+ sl2_12 sl2_13 sl2_14 sl2_15
+ vdda vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda
+ vss vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss
+ mlen_b mloff mlrst ml_miss trig_miss mlso_miss vddm vss word_sense

XDUMMY
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15
+ sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11
+ sl2_12 sl2_13 sl2_14 sl2_15
+ mlen_b mlrst ml_dummy trig_dummy mloff vdda vss dummy_sense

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
* Load words
* -----------------------------------------------------------------------------
* Fourteen words, so that every SL and control line carries 17 rows. Bit
* lines sit at VDD, as precharged.

XLOAD0
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15
+ sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11
+ sl2_12 sl2_13 sl2_14 sl2_15
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ mlen_b mloff mlrst vdda vss load_word
XLOAD1
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15
+ sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11
+ sl2_12 sl2_13 sl2_14 sl2_15
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ mlen_b mloff mlrst vdda vss load_word
XLOAD2
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15
+ sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11
+ sl2_12 sl2_13 sl2_14 sl2_15
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ mlen_b mloff mlrst vdda vss load_word
XLOAD3
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15
+ sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11
+ sl2_12 sl2_13 sl2_14 sl2_15
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ mlen_b mloff mlrst vdda vss load_word
XLOAD4
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15
+ sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11
+ sl2_12 sl2_13 sl2_14 sl2_15
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ mlen_b mloff mlrst vdda vss load_word
XLOAD5
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15
+ sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11
+ sl2_12 sl2_13 sl2_14 sl2_15
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ mlen_b mloff mlrst vdda vss load_word
XLOAD6
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15
+ sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11
+ sl2_12 sl2_13 sl2_14 sl2_15
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ mlen_b mloff mlrst vdda vss load_word
XLOAD7
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15
+ sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11
+ sl2_12 sl2_13 sl2_14 sl2_15
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ mlen_b mloff mlrst vdda vss load_word
XLOAD8
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15
+ sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11
+ sl2_12 sl2_13 sl2_14 sl2_15
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ mlen_b mloff mlrst vdda vss load_word
XLOAD9
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15
+ sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11
+ sl2_12 sl2_13 sl2_14 sl2_15
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ mlen_b mloff mlrst vdda vss load_word
XLOAD10
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15
+ sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11
+ sl2_12 sl2_13 sl2_14 sl2_15
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ mlen_b mloff mlrst vdda vss load_word
XLOAD11
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15
+ sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11
+ sl2_12 sl2_13 sl2_14 sl2_15
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ mlen_b mloff mlrst vdda vss load_word
XLOAD12
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15
+ sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11
+ sl2_12 sl2_13 sl2_14 sl2_15
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ mlen_b mloff mlrst vdda vss load_word
XLOAD13
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15
+ sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11
+ sl2_12 sl2_13 sl2_14 sl2_15
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ mlen_b mloff mlrst vdda vss load_word

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------

.options num_threads=1
.csparam vsup = {vdd}
.save v(mlen) v(mloff) v(ml_match) v(trig_match) v(mlso_match) v(ml_miss)
+ v(trig_miss) v(xmiss.xamp.g) i(vmis)
.tran 20p 11n

.control
set num_threads=1
run

* search, energy from e0 to the next e0
meas tran t_mlen   when v(mlen)=$&vsup/2 rise=1
meas tran t_mlso   when v(mlso_match)=$&vsup/2 rise=1
meas tran t_trig   when v(trig_match)=0.8*$&vsup rise=1
meas tran t_mloff  when v(mloff)=$&vsup/2 rise=1
meas tran q_miss   integ i(vmis) from=0 to=10n
let t_latch = t_mlen + 5n
meas tran v_match  find v(trig_match) at=$&t_latch
meas tran v_miss   find v(trig_miss) at=$&t_latch
meas tran v_plat   max v(ml_miss) from=$&t_mlen to=$&t_mloff

set filetype=ascii
write sense.raw v(trig_match) v(trig_miss) v(mloff)

* static switching point of the miss word
dc iprb 0 400u 1u
let vhalf = vsup/2
meas dc v_sw find v(ml_miss) when v(xmiss.xamp.g)=$&vhalf fall=1
setplot tran1

let search_time_ns   = (t_mlso - t_mlen)*1e9
let energy_miss_fj   = -q_miss*vsup*1e15
let trig_latch_mv    = (v_match - v_miss)*1e3
let miss_headroom_mv = (dc1.v_sw - v_plat)*1e3
let dummy_lag_ps     = (t_mloff - t_trig)*1e12
print search_time_ns energy_miss_fj trig_latch_mv miss_headroom_mv dummy_lag_ps
.endc

.end
