* =============================================================================
* word.spice  One data word, 32 bitcells and its sense path
* =============================================================================

.include bitcell.spice
.include word_sense.spice

.subckt word WL
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15
+ BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5 BLB1_6 BLB1_7 BLB1_8 BLB1_9
+ BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15
+ BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5 BLB2_6 BLB2_7 BLB2_8 BLB2_9
+ BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15
+ SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7 SL2_8 SL2_9 SL2_10 SL2_11
+ SL2_12 SL2_13 SL2_14 SL2_15
+ MLEN_B MLOFF MLRST ML TRIG MLSO VDDA VSSA VDD VSS

* WL wire
XCWL WL VSS cparasitic c=10f

* D1 cells
XD1_0   WL BL1_0  BLB1_0  D1_0  VDDA VSSA VDD VSS bitcell
XD1_1   WL BL1_1  BLB1_1  D1_1  VDDA VSSA VDD VSS bitcell
XD1_2   WL BL1_2  BLB1_2  D1_2  VDDA VSSA VDD VSS bitcell
XD1_3   WL BL1_3  BLB1_3  D1_3  VDDA VSSA VDD VSS bitcell
XD1_4   WL BL1_4  BLB1_4  D1_4  VDDA VSSA VDD VSS bitcell
XD1_5   WL BL1_5  BLB1_5  D1_5  VDDA VSSA VDD VSS bitcell
XD1_6   WL BL1_6  BLB1_6  D1_6  VDDA VSSA VDD VSS bitcell
XD1_7   WL BL1_7  BLB1_7  D1_7  VDDA VSSA VDD VSS bitcell
XD1_8   WL BL1_8  BLB1_8  D1_8  VDDA VSSA VDD VSS bitcell
XD1_9   WL BL1_9  BLB1_9  D1_9  VDDA VSSA VDD VSS bitcell
XD1_10  WL BL1_10 BLB1_10 D1_10 VDDA VSSA VDD VSS bitcell
XD1_11  WL BL1_11 BLB1_11 D1_11 VDDA VSSA VDD VSS bitcell
XD1_12  WL BL1_12 BLB1_12 D1_12 VDDA VSSA VDD VSS bitcell
XD1_13  WL BL1_13 BLB1_13 D1_13 VDDA VSSA VDD VSS bitcell
XD1_14  WL BL1_14 BLB1_14 D1_14 VDDA VSSA VDD VSS bitcell
XD1_15  WL BL1_15 BLB1_15 D1_15 VDDA VSSA VDD VSS bitcell

* D2 cells
XD2_0   WL BL2_0  BLB2_0  D2_0  VDDA VSSA VDD VSS bitcell
XD2_1   WL BL2_1  BLB2_1  D2_1  VDDA VSSA VDD VSS bitcell
XD2_2   WL BL2_2  BLB2_2  D2_2  VDDA VSSA VDD VSS bitcell
XD2_3   WL BL2_3  BLB2_3  D2_3  VDDA VSSA VDD VSS bitcell
XD2_4   WL BL2_4  BLB2_4  D2_4  VDDA VSSA VDD VSS bitcell
XD2_5   WL BL2_5  BLB2_5  D2_5  VDDA VSSA VDD VSS bitcell
XD2_6   WL BL2_6  BLB2_6  D2_6  VDDA VSSA VDD VSS bitcell
XD2_7   WL BL2_7  BLB2_7  D2_7  VDDA VSSA VDD VSS bitcell
XD2_8   WL BL2_8  BLB2_8  D2_8  VDDA VSSA VDD VSS bitcell
XD2_9   WL BL2_9  BLB2_9  D2_9  VDDA VSSA VDD VSS bitcell
XD2_10  WL BL2_10 BLB2_10 D2_10 VDDA VSSA VDD VSS bitcell
XD2_11  WL BL2_11 BLB2_11 D2_11 VDDA VSSA VDD VSS bitcell
XD2_12  WL BL2_12 BLB2_12 D2_12 VDDA VSSA VDD VSS bitcell
XD2_13  WL BL2_13 BLB2_13 D2_13 VDDA VSSA VDD VSS bitcell
XD2_14  WL BL2_14 BLB2_14 D2_14 VDDA VSSA VDD VSS bitcell
XD2_15  WL BL2_15 BLB2_15 D2_15 VDDA VSSA VDD VSS bitcell

* match line and sense
XSENSE
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15
+ SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7 SL2_8 SL2_9 SL2_10 SL2_11
+ SL2_12 SL2_13 SL2_14 SL2_15
+ D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D1_7 D1_8 D1_9 D1_10 D1_11 D1_12 D1_13
+ D1_14 D1_15
+ D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6 D2_7 D2_8 D2_9 D2_10 D2_11 D2_12 D2_13
+ D2_14 D2_15
+ MLEN_B MLOFF MLRST ML G TRIG MLSO VDD VSS word_sense

.ends word
