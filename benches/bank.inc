* =============================================================================
* bank.inc  One bank segment of the bank bench, less one word
* =============================================================================
* The gated search side of tcam64, the segment's dummy and 15 load words.
* The sixteenth row, a word under test or a load word, is placed by the deck
* on the segment's lines.

.include $ROOT/cells/tcam64.spice
.include $ROOT/cells/load_word.spice

.subckt bank_segment
+ SLIN1_0 SLIN1_1 SLIN1_2 SLIN1_3 SLIN1_4 SLIN1_5 SLIN1_6 SLIN1_7 SLIN1_8
+ SLIN1_9 SLIN1_10 SLIN1_11 SLIN1_12 SLIN1_13 SLIN1_14 SLIN1_15 SLIN2_0
+ SLIN2_1 SLIN2_2 SLIN2_3 SLIN2_4 SLIN2_5 SLIN2_6 SLIN2_7 SLIN2_8 SLIN2_9
+ SLIN2_10 SLIN2_11 SLIN2_12 SLIN2_13 SLIN2_14 SLIN2_15 MLEN MLRST SEGEN
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B RST MLOFF
+ SLEEP_GATE SLEEP_B VDDM VSS

* -----------------------------------------------------------------------------
* Drivers and line wires
* -----------------------------------------------------------------------------
* The search-line drivers sit behind the segment's driver header.

XDRIVE SLEEP_GATE VDDP VDDM VSS VDDM VSS driver_header

XSEARCH
+ SLIN1_0 SLIN1_1 SLIN1_2 SLIN1_3 SLIN1_4 SLIN1_5 SLIN1_6 SLIN1_7 SLIN1_8
+ SLIN1_9 SLIN1_10 SLIN1_11 SLIN1_12 SLIN1_13 SLIN1_14 SLIN1_15 SLIN2_0
+ SLIN2_1 SLIN2_2 SLIN2_3 SLIN2_4 SLIN2_5 SLIN2_6 SLIN2_7 SLIN2_8 SLIN2_9
+ SLIN2_10 SLIN2_11 SLIN2_12 SLIN2_13 SLIN2_14 SLIN2_15 MLEN MLRST SEGEN
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B RST MLOFF VDDP
+ VDDM VSS SLEEP_B
+ tcam64_search

* -----------------------------------------------------------------------------
* Dummy word
* -----------------------------------------------------------------------------

XDUMMY
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B RST SLEEP_B
+ ML_DUMMY TRIG_DUMMY MLOFF VDDM VSS dummy_sense

* -----------------------------------------------------------------------------
* Load words
* -----------------------------------------------------------------------------
* Fifteen words, as one stand-in. Bit lines sit at VDDM, as precharged.

XLOAD
+ MLEN_B MLOFF RST SLEEP_B VDDM VSS SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6
+ SL1_7 SL1_8 SL1_9 SL1_10 SL1_11 SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1
+ SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7 SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13
+ SL2_14 SL2_15 VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM
+ VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM
+ VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM
+ VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM VDDM
+ VDDM VDDM VDDM VDDM VDDM VDDM VDDM load_word words=15

.ends bank_segment
