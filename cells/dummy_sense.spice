* =============================================================================
* dummy_sense.spice  Always-matched dummy word that raises MLOFF
* =============================================================================

.include compare.spice
.include sense_amp.spice
.include mloff_driver.spice

.subckt dummy_sense
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15
+ SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7 SL2_8 SL2_9 SL2_10 SL2_11
+ SL2_12 SL2_13 SL2_14 SL2_15
+ MLEN_B MLRST SLEEP_B ML TRIG MLOFF VDD VSS

* digits that hold the key
* D1 and D2 are wired to SL2 and SL1, so every digit matches any key.
XD0  ML SL1_0  SL2_0  SL2_0  SL1_0  VSS compare
XD1  ML SL1_1  SL2_1  SL2_1  SL1_1  VSS compare
XD2  ML SL1_2  SL2_2  SL2_2  SL1_2  VSS compare
XD3  ML SL1_3  SL2_3  SL2_3  SL1_3  VSS compare
XD4  ML SL1_4  SL2_4  SL2_4  SL1_4  VSS compare
XD5  ML SL1_5  SL2_5  SL2_5  SL1_5  VSS compare
XD6  ML SL1_6  SL2_6  SL2_6  SL1_6  VSS compare
XD7  ML SL1_7  SL2_7  SL2_7  SL1_7  VSS compare
XD8  ML SL1_8  SL2_8  SL2_8  SL1_8  VSS compare
XD9  ML SL1_9  SL2_9  SL2_9  SL1_9  VSS compare
XD10 ML SL1_10 SL2_10 SL2_10 SL1_10 VSS compare
XD11 ML SL1_11 SL2_11 SL2_11 SL1_11 VSS compare
XD12 ML SL1_12 SL2_12 SL2_12 SL1_12 VSS compare
XD13 ML SL1_13 SL2_13 SL2_13 SL1_13 VSS compare
XD14 ML SL1_14 SL2_14 SL2_14 SL1_14 VSS compare
XD15 ML SL1_15 SL2_15 SL2_15 SL1_15 VSS compare

* replica load
* Six matched digits (key 0 on stored 0) add about 12 fF, a quarter of C_ML,
* so the dummy trips a fixed fraction of the charge time after a matched word.
XR0  ML VDD VSS VSS VDD VSS compare
XR1  ML VDD VSS VSS VDD VSS compare
XR2  ML VDD VSS VSS VDD VSS compare
XR3  ML VDD VSS VSS VDD VSS compare
XR4  ML VDD VSS VSS VDD VSS compare
XR5  ML VDD VSS VSS VDD VSS compare

* sense amplifier
* Its own MLOFF input closes the dummy feed along with every other word.
XAMP ML G MLEN_B MLOFF MLRST TRIG MLSO VDD VSS sense_amp

* MLOFF
XOFF TRIG SLEEP_B MLOFF VDD VSS mloff_driver

.ends dummy_sense
