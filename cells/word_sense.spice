* =============================================================================
* word_sense.spice  Match line, compare stacks and sense amplifier
* =============================================================================
* The four bit lines of every digit cross the compare band, and SLEEP_B the
* sense amplifier, on their way up the array.

.include compare.spice
.include sense_amp.spice

.subckt word_sense
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15
+ SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7 SL2_8 SL2_9 SL2_10 SL2_11
+ SL2_12 SL2_13 SL2_14 SL2_15
+ D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D1_7 D1_8 D1_9 D1_10 D1_11 D1_12 D1_13
+ D1_14 D1_15
+ D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6 D2_7 D2_8 D2_9 D2_10 D2_11 D2_12 D2_13
+ D2_14 D2_15
+ MLEN_B MLOFF MLRST ML G TRIG MLSO VDD VSS
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5
+ BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5
+ BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ SLEEP_B

* digits
XD0  ML SL1_0  SL2_0  D1_0  D2_0  VSS compare
XD1  ML SL1_1  SL2_1  D1_1  D2_1  VSS compare
XD2  ML SL1_2  SL2_2  D1_2  D2_2  VSS compare
XD3  ML SL1_3  SL2_3  D1_3  D2_3  VSS compare
XD4  ML SL1_4  SL2_4  D1_4  D2_4  VSS compare
XD5  ML SL1_5  SL2_5  D1_5  D2_5  VSS compare
XD6  ML SL1_6  SL2_6  D1_6  D2_6  VSS compare
XD7  ML SL1_7  SL2_7  D1_7  D2_7  VSS compare
XD8  ML SL1_8  SL2_8  D1_8  D2_8  VSS compare
XD9  ML SL1_9  SL2_9  D1_9  D2_9  VSS compare
XD10 ML SL1_10 SL2_10 D1_10 D2_10 VSS compare
XD11 ML SL1_11 SL2_11 D1_11 D2_11 VSS compare
XD12 ML SL1_12 SL2_12 D1_12 D2_12 VSS compare
XD13 ML SL1_13 SL2_13 D1_13 D2_13 VSS compare
XD14 ML SL1_14 SL2_14 D1_14 D2_14 VSS compare
XD15 ML SL1_15 SL2_15 D1_15 D2_15 VSS compare

* sense amplifier
XAMP ML G MLEN_B MLOFF MLRST TRIG MLSO VDD VSS sense_amp

.ends word_sense
