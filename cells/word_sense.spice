* =============================================================================
* word_sense.spice  Match line, compare stacks and sense amplifier
* =============================================================================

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
