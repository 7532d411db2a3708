* =============================================================================
* word.spice  One data word, 16 cell pairs and its sense path
* =============================================================================
* The row as drawn: a cell pair over each digit's compare stack and the
* sense column's filler beside them. Every line crosses the row inside its
* leaves, so the row carries no wire of its own.

.include cell_pair.spice
.include word_sense.spice
.include sense_filler.spice

.subckt word
+ WL BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10
+ BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4
+ BLB1_5 BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14
+ BLB1_15 BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10
+ BL2_11 BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4
+ BLB2_5 BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14
+ BLB2_15 SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10
+ SL1_11 SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5
+ SL2_6 SL2_7 SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B
+ MLOFF MLRST ML TRIG MLSO VDDA VSSA VDD VSS SLEEP_B

* cell pairs
XP0  WL BL1_0 BLB1_0 BL2_0 BLB2_0 D1_0 D2_0 VDDA VSSA VDD VSS SL1_0 SL2_0 cell_pair
XP1  WL BL1_1 BLB1_1 BL2_1 BLB2_1 D1_1 D2_1 VDDA VSSA VDD VSS SL1_1 SL2_1 cell_pair
XP2  WL BL1_2 BLB1_2 BL2_2 BLB2_2 D1_2 D2_2 VDDA VSSA VDD VSS SL1_2 SL2_2 cell_pair
XP3  WL BL1_3 BLB1_3 BL2_3 BLB2_3 D1_3 D2_3 VDDA VSSA VDD VSS SL1_3 SL2_3 cell_pair
XP4  WL BL1_4 BLB1_4 BL2_4 BLB2_4 D1_4 D2_4 VDDA VSSA VDD VSS SL1_4 SL2_4 cell_pair
XP5  WL BL1_5 BLB1_5 BL2_5 BLB2_5 D1_5 D2_5 VDDA VSSA VDD VSS SL1_5 SL2_5 cell_pair
XP6  WL BL1_6 BLB1_6 BL2_6 BLB2_6 D1_6 D2_6 VDDA VSSA VDD VSS SL1_6 SL2_6 cell_pair
XP7  WL BL1_7 BLB1_7 BL2_7 BLB2_7 D1_7 D2_7 VDDA VSSA VDD VSS SL1_7 SL2_7 cell_pair
XP8  WL BL1_8 BLB1_8 BL2_8 BLB2_8 D1_8 D2_8 VDDA VSSA VDD VSS SL1_8 SL2_8 cell_pair
XP9  WL BL1_9 BLB1_9 BL2_9 BLB2_9 D1_9 D2_9 VDDA VSSA VDD VSS SL1_9 SL2_9 cell_pair
XP10 WL BL1_10 BLB1_10 BL2_10 BLB2_10 D1_10 D2_10 VDDA VSSA VDD VSS SL1_10 SL2_10 cell_pair
XP11 WL BL1_11 BLB1_11 BL2_11 BLB2_11 D1_11 D2_11 VDDA VSSA VDD VSS SL1_11 SL2_11 cell_pair
XP12 WL BL1_12 BLB1_12 BL2_12 BLB2_12 D1_12 D2_12 VDDA VSSA VDD VSS SL1_12 SL2_12 cell_pair
XP13 WL BL1_13 BLB1_13 BL2_13 BLB2_13 D1_13 D2_13 VDDA VSSA VDD VSS SL1_13 SL2_13 cell_pair
XP14 WL BL1_14 BLB1_14 BL2_14 BLB2_14 D1_14 D2_14 VDDA VSSA VDD VSS SL1_14 SL2_14 cell_pair
XP15 WL BL1_15 BLB1_15 BL2_15 BLB2_15 D1_15 D2_15 VDDA VSSA VDD VSS SL1_15 SL2_15 cell_pair

* match line and sense
XSENSE
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 D1_0 D1_1 D1_2 D1_3
+ D1_4 D1_5 D1_6 D1_7 D1_8 D1_9 D1_10 D1_11 D1_12 D1_13 D1_14 D1_15 D2_0 D2_1
+ D2_2 D2_3 D2_4 D2_5 D2_6 D2_7 D2_8 D2_9 D2_10 D2_11 D2_12 D2_13 D2_14 D2_15
+ MLEN_B MLOFF MLRST ML G TRIG MLSO VDD VSS BL1_0 BL1_1 BL1_2 BL1_3 BL1_4
+ BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15
+ BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5 BLB1_6 BLB1_7 BLB1_8 BLB1_9
+ BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15 BL2_0 BL2_1 BL2_2 BL2_3
+ BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11 BL2_12 BL2_13 BL2_14
+ BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5 BLB2_6 BLB2_7 BLB2_8
+ BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15 SLEEP_B word_sense

* sense column beside the pairs
XFILL MLEN_B MLOFF MLRST SLEEP_B VDD VSS sense_filler

.ends word
