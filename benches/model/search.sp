Wramsa model bench, words of 0, 1, 2 and 16 mismatched digits

* =============================================================================
* search.sp  Transistor search that the model is compared with
* =============================================================================
* tools/model.tcl fills in the @...@ fields and reads search.raw. The sense
* path of the sense bench, where two load rows become words of 2 and 16
* mismatched digits, so that every line still carries 17 rows.

@INCLUDES@

.param tedge = 50p
.param te    = 1.0n

.include @ROOT@/benches/model/search_path.inc

* -----------------------------------------------------------------------------
* Words under test
* -----------------------------------------------------------------------------
* Word kN mismatches the key in digits 0 to N - 1.

Xk0
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15 sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7
+ sl2_8 sl2_9 sl2_10 sl2_11 sl2_12 sl2_13 sl2_14 sl2_15
+ vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd
+ vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss
+ mlen_b mloff mlrst ml_k0 g_k0 trig_k0 mlso_k0 vdd vss
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl sleep_b word_sense

Xk1
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15 sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7
+ sl2_8 sl2_9 sl2_10 sl2_11 sl2_12 sl2_13 sl2_14 sl2_15
+ vdd vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd
+ vss vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss
+ mlen_b mloff mlrst ml_k1 g_k1 trig_k1 mlso_k1 vdd vss
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl sleep_b word_sense

Xk2
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15 sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7
+ sl2_8 sl2_9 sl2_10 sl2_11 sl2_12 sl2_13 sl2_14 sl2_15
+ vdd vss vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd
+ vss vdd vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss
+ mlen_b mloff mlrst ml_k2 g_k2 trig_k2 mlso_k2 vdd vss
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl sleep_b word_sense

Xk16
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15 sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7
+ sl2_8 sl2_9 sl2_10 sl2_11 sl2_12 sl2_13 sl2_14 sl2_15
+ vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss
+ vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd
+ mlen_b mloff mlrst ml_k16 g_k16 trig_k16 mlso_k16 vdd vss
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl sleep_b word_sense

XDUMMY
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15 sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7
+ sl2_8 sl2_9 sl2_10 sl2_11 sl2_12 sl2_13 sl2_14 sl2_15
+ mlen_b mlrst sleep_b ml_dummy trig_dummy mloff vdd vss dummy_sense

* MLSO loads, flip-flop D input and wire
XF0  q0  q0b  vss mlso_k0  vdd vdd vss sg13g2_dfrbp_1
XF1  q1  q1b  vss mlso_k1  vdd vdd vss sg13g2_dfrbp_1
XF2  q2  q2b  vss mlso_k2  vdd vdd vss sg13g2_dfrbp_1
XF16 q16 q16b vss mlso_k16 vdd vdd vss sg13g2_dfrbp_1
XC0  mlso_k0  vss cparasitic c=3f
XC1  mlso_k1  vss cparasitic c=3f
XC2  mlso_k2  vss cparasitic c=3f
XC16 mlso_k16 vss cparasitic c=3f

* -----------------------------------------------------------------------------
* Rows not held
* -----------------------------------------------------------------------------
* Four word rows are held, so 12 words stand in for the rest and every
* line carries 17 rows. The held words get their cell pairs' share of the
* search lines and their fillers. Bit lines sit at VBL, as precharged.

XLOAD
+ mlen_b mloff mlrst sleep_b vdd vss sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5
+ sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12 sl1_13 sl1_14 sl1_15 sl2_0
+ sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11 sl2_12
+ sl2_13 sl2_14 sl2_15 vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl load_word words=12

XPAIRS
+ vss sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10
+ sl1_11 sl1_12 sl1_13 sl1_14 sl1_15 sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5
+ sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11 sl2_12 sl2_13 sl2_14 sl2_15 vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl load_pairs rows=4

XFILL0 mlen_b mloff mlrst sleep_b vdd vss sense_filler
XFILL1 mlen_b mloff mlrst sleep_b vdd vss sense_filler
XFILL2 mlen_b mloff mlrst sleep_b vdd vss sense_filler
XFILL3 mlen_b mloff mlrst sleep_b vdd vss sense_filler

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------

.options num_threads=1

.control
set num_threads=1
tran 10p @STOP@
set filetype=ascii
write search.raw v(mlen) v(mloff) v(ml_k0) v(trig_k0) v(mlso_k0) v(ml_k1) v(trig_k1) v(ml_k2) v(trig_k2) v(ml_k16) v(trig_k16)
.endc

.end
