Wramsa model bench, enable, output, trigger and MLOFF delays

* =============================================================================
* timing.sp  Delays of the model from forced match-line ramps
* =============================================================================
* tools/model.tcl fills in the @...@ fields and reads timing.raw. Each line
* is released from reset and forced from ground as a ramp at its own
* charging slope, (I_ST - I_LEAK) / C, so that its inverter crosses as
* slowly as in a search. A third word's line is held at ground, so that its
* ammeter reads the feed current alone as the feed turns on.

@INCLUDES@

.param tedge = 50p
.param te    = 0.5n

.include @ROOT@/benches/model/search_path.inc

* -----------------------------------------------------------------------------
* Forced lines
* -----------------------------------------------------------------------------

VMW ml_w 0 pwl(0 0 {te} 0 {te+vdd/slope_w} {vdd})
VMD ml_d 0 pwl(0 0 {te} 0 {te+vdd/slope_d} {vdd})
VMS ml_s 0 0

* -----------------------------------------------------------------------------
* Matched words and dummy
* -----------------------------------------------------------------------------

* ramped word
XW
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15 sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7
+ sl2_8 sl2_9 sl2_10 sl2_11 sl2_12 sl2_13 sl2_14 sl2_15
+ vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd
+ vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss
+ mlen_b mloff mlrst ml_w g_w trig_w mlso_w vdd vss
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl sleep_b word_sense

* word held at ground
XS
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15 sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7
+ sl2_8 sl2_9 sl2_10 sl2_11 sl2_12 sl2_13 sl2_14 sl2_15
+ vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd
+ vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss
+ mlen_b mloff mlrst ml_s g_s trig_s mlso_s vdd vss
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl sleep_b word_sense

* ramped dummy
XD
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15 sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7
+ sl2_8 sl2_9 sl2_10 sl2_11 sl2_12 sl2_13 sl2_14 sl2_15
+ mlen_b mlrst sleep_b ml_d trig_d mloff vdd vss dummy_sense

* MLSO load, flip-flop D input and wire
XFW qw qwb vss mlso_w vdd vdd vss sg13g2_dfrbp_1
XCW mlso_w vss cparasitic c=3f

* -----------------------------------------------------------------------------
* Rows not held
* -----------------------------------------------------------------------------
* Two word rows are held, so 14 words stand in for the rest and every
* line carries 17 rows. The held words get their cell pairs' share of the
* search lines and their fillers. Bit lines sit at VBL, as precharged.

XLOAD
+ mlen_b mloff mlrst sleep_b vdd vss sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5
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

XFILL0 mlen_b mloff mlrst sleep_b vdd vss sense_filler
XFILL1 mlen_b mloff mlrst sleep_b vdd vss sense_filler

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------

.options num_threads=1

.control
set num_threads=1
tran 5p @STOP@
set filetype=ascii
write timing.raw v(mlen) v(ml_w) v(trig_w) v(mlso_w) v(ml_d) v(trig_d) v(mloff) i(vms)
.endc

.end
