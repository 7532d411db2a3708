* =============================================================================
* tcam16x16.spice  Wramsa macro, 16 words of 16 ternary digits
* =============================================================================

.include word.spice
.include dummy_sense.spice
.include periphery.spice
.include sleep_buffer.spice
.include array_switch.spice
.include driver_header.spice

* No supply is named vdd. ngspice puts braces around a node named like a
* .param (vdd) when it stands past the 99th node of an instance line, which
* leaves it floating, and every word instance below has 107 nodes.

* -----------------------------------------------------------------------------
* Macro by power domain
* -----------------------------------------------------------------------------
* The three supply ports are one VDD in the macro. They are apart here only
* so that a testbench can read each domain's current. VDD_ON feeds the sense
* amplifiers, the dummy, the enable and reset drivers, the sleep buffer and
* the cells' n-well, VDD_ARRAY the cells' rails through array_switch and
* VDD_DRIVE the search, word-line and write drivers through driver_header.

.subckt tcam16x16_domains
+ WLIN_0 WLIN_1 WLIN_2 WLIN_3 WLIN_4 WLIN_5 WLIN_6 WLIN_7 WLIN_8 WLIN_9
+ WLIN_10 WLIN_11 WLIN_12 WLIN_13 WLIN_14 WLIN_15
+ WE
+ DATA1_0 DATA1_1 DATA1_2 DATA1_3 DATA1_4 DATA1_5 DATA1_6 DATA1_7 DATA1_8
+ DATA1_9 DATA1_10 DATA1_11 DATA1_12 DATA1_13 DATA1_14 DATA1_15
+ DATA2_0 DATA2_1 DATA2_2 DATA2_3 DATA2_4 DATA2_5 DATA2_6 DATA2_7 DATA2_8
+ DATA2_9 DATA2_10 DATA2_11 DATA2_12 DATA2_13 DATA2_14 DATA2_15
+ SLIN1_0 SLIN1_1 SLIN1_2 SLIN1_3 SLIN1_4 SLIN1_5 SLIN1_6 SLIN1_7 SLIN1_8
+ SLIN1_9 SLIN1_10 SLIN1_11 SLIN1_12 SLIN1_13 SLIN1_14 SLIN1_15
+ SLIN2_0 SLIN2_1 SLIN2_2 SLIN2_3 SLIN2_4 SLIN2_5 SLIN2_6 SLIN2_7 SLIN2_8
+ SLIN2_9 SLIN2_10 SLIN2_11 SLIN2_12 SLIN2_13 SLIN2_14 SLIN2_15
+ MLEN MLRST
+ MLSO_0 MLSO_1 MLSO_2 MLSO_3 MLSO_4 MLSO_5 MLSO_6 MLSO_7 MLSO_8 MLSO_9
+ MLSO_10 MLSO_11 MLSO_12 MLSO_13 MLSO_14 MLSO_15
+ SLEEP VDD_ON VDD_ARRAY VDD_DRIVE VSS

* -----------------------------------------------------------------------------
* Sleep control and switches
* -----------------------------------------------------------------------------

XSLEEP  SLEEP      SLEEP_GATE SLEEP_B   VDD_ON    VSS sleep_buffer
XARRAY  SLEEP_GATE SLEEP_B    VDDA VSSA VDD_ARRAY VSS array_switch
XDRIVE  SLEEP_GATE VDDP       VDD_DRIVE VSS VDDA VSSA driver_header

* -----------------------------------------------------------------------------
* Drivers
* -----------------------------------------------------------------------------

XSEARCH
+ SLIN1_0 SLIN1_1 SLIN1_2 SLIN1_3 SLIN1_4 SLIN1_5 SLIN1_6 SLIN1_7 SLIN1_8
+ SLIN1_9 SLIN1_10 SLIN1_11 SLIN1_12 SLIN1_13 SLIN1_14 SLIN1_15 SLIN2_0
+ SLIN2_1 SLIN2_2 SLIN2_3 SLIN2_4 SLIN2_5 SLIN2_6 SLIN2_7 SLIN2_8 SLIN2_9
+ SLIN2_10 SLIN2_11 SLIN2_12 SLIN2_13 SLIN2_14 SLIN2_15 MLEN MLRST SL1_0
+ SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11 SL1_12
+ SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7 SL2_8
+ SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B RST VDDP VDD_ON VSS
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5
+ BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5
+ BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ SLEEP_B search_periphery

XWRITE
+ WLIN_0 WLIN_1 WLIN_2 WLIN_3 WLIN_4 WLIN_5 WLIN_6 WLIN_7 WLIN_8 WLIN_9
+ WLIN_10 WLIN_11 WLIN_12 WLIN_13 WLIN_14 WLIN_15 WE DATA1_0 DATA1_1 DATA1_2
+ DATA1_3 DATA1_4 DATA1_5 DATA1_6 DATA1_7 DATA1_8 DATA1_9 DATA1_10 DATA1_11
+ DATA1_12 DATA1_13 DATA1_14 DATA1_15 DATA2_0 DATA2_1 DATA2_2 DATA2_3 DATA2_4
+ DATA2_5 DATA2_6 DATA2_7 DATA2_8 DATA2_9 DATA2_10 DATA2_11 DATA2_12 DATA2_13
+ DATA2_14 DATA2_15 WL_0 WL_1 WL_2 WL_3 WL_4 WL_5 WL_6 WL_7 WL_8 WL_9 WL_10
+ WL_11 WL_12 WL_13 WL_14 WL_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6
+ BL1_7 BL1_8 BL1_9 BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1
+ BLB1_2 BLB1_3 BLB1_4 BLB1_5 BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11
+ BLB1_12 BLB1_13 BLB1_14 BLB1_15 BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6
+ BL2_7 BL2_8 BL2_9 BL2_10 BL2_11 BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1
+ BLB2_2 BLB2_3 BLB2_4 BLB2_5 BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11
+ BLB2_12 BLB2_13 BLB2_14 BLB2_15 VDDP VSS SLIN1_0 SLIN1_1 SLIN1_2 SLIN1_3
+ SLIN1_4 SLIN1_5 SLIN1_6 SLIN1_7 SLIN1_8 SLIN1_9 SLIN1_10 SLIN1_11 SLIN1_12
+ SLIN1_13 SLIN1_14 SLIN1_15 SLIN2_0 SLIN2_1 SLIN2_2 SLIN2_3 SLIN2_4 SLIN2_5
+ SLIN2_6 SLIN2_7 SLIN2_8 SLIN2_9 SLIN2_10 SLIN2_11 SLIN2_12 SLIN2_13
+ SLIN2_14 SLIN2_15 SLEEP_GATE VDDA VSSA VDD_ON write_periphery

* -----------------------------------------------------------------------------
* Words
* -----------------------------------------------------------------------------

XW0 WL_0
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
+ MLEN_B MLOFF RST ML_0 TRIG_0 MLSO_0 VDDA VSSA VDD_ON VSS SLEEP_B word

XW1 WL_1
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
+ MLEN_B MLOFF RST ML_1 TRIG_1 MLSO_1 VDDA VSSA VDD_ON VSS SLEEP_B word

XW2 WL_2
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
+ MLEN_B MLOFF RST ML_2 TRIG_2 MLSO_2 VDDA VSSA VDD_ON VSS SLEEP_B word

XW3 WL_3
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
+ MLEN_B MLOFF RST ML_3 TRIG_3 MLSO_3 VDDA VSSA VDD_ON VSS SLEEP_B word

XW4 WL_4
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
+ MLEN_B MLOFF RST ML_4 TRIG_4 MLSO_4 VDDA VSSA VDD_ON VSS SLEEP_B word

XW5 WL_5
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
+ MLEN_B MLOFF RST ML_5 TRIG_5 MLSO_5 VDDA VSSA VDD_ON VSS SLEEP_B word

XW6 WL_6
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
+ MLEN_B MLOFF RST ML_6 TRIG_6 MLSO_6 VDDA VSSA VDD_ON VSS SLEEP_B word

XW7 WL_7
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
+ MLEN_B MLOFF RST ML_7 TRIG_7 MLSO_7 VDDA VSSA VDD_ON VSS SLEEP_B word

XW8 WL_8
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
+ MLEN_B MLOFF RST ML_8 TRIG_8 MLSO_8 VDDA VSSA VDD_ON VSS SLEEP_B word

XW9 WL_9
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
+ MLEN_B MLOFF RST ML_9 TRIG_9 MLSO_9 VDDA VSSA VDD_ON VSS SLEEP_B word

XW10 WL_10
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
+ MLEN_B MLOFF RST ML_10 TRIG_10 MLSO_10 VDDA VSSA VDD_ON VSS SLEEP_B word

XW11 WL_11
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
+ MLEN_B MLOFF RST ML_11 TRIG_11 MLSO_11 VDDA VSSA VDD_ON VSS SLEEP_B word

XW12 WL_12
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
+ MLEN_B MLOFF RST ML_12 TRIG_12 MLSO_12 VDDA VSSA VDD_ON VSS SLEEP_B word

XW13 WL_13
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
+ MLEN_B MLOFF RST ML_13 TRIG_13 MLSO_13 VDDA VSSA VDD_ON VSS SLEEP_B word

XW14 WL_14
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
+ MLEN_B MLOFF RST ML_14 TRIG_14 MLSO_14 VDDA VSSA VDD_ON VSS SLEEP_B word

XW15 WL_15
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
+ MLEN_B MLOFF RST ML_15 TRIG_15 MLSO_15 VDDA VSSA VDD_ON VSS SLEEP_B word

* -----------------------------------------------------------------------------
* Dummy word
* -----------------------------------------------------------------------------

XDUMMY
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15
+ SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7 SL2_8 SL2_9 SL2_10 SL2_11
+ SL2_12 SL2_13 SL2_14 SL2_15
+ MLEN_B RST SLEEP_B ML_DUMMY TRIG_DUMMY MLOFF VDD_ON VSS dummy_sense

.ends tcam16x16_domains

* -----------------------------------------------------------------------------
* Macro
* -----------------------------------------------------------------------------

.subckt tcam16x16
+ WLIN_0 WLIN_1 WLIN_2 WLIN_3 WLIN_4 WLIN_5 WLIN_6 WLIN_7 WLIN_8 WLIN_9
+ WLIN_10 WLIN_11 WLIN_12 WLIN_13 WLIN_14 WLIN_15
+ WE
+ DATA1_0 DATA1_1 DATA1_2 DATA1_3 DATA1_4 DATA1_5 DATA1_6 DATA1_7 DATA1_8
+ DATA1_9 DATA1_10 DATA1_11 DATA1_12 DATA1_13 DATA1_14 DATA1_15
+ DATA2_0 DATA2_1 DATA2_2 DATA2_3 DATA2_4 DATA2_5 DATA2_6 DATA2_7 DATA2_8
+ DATA2_9 DATA2_10 DATA2_11 DATA2_12 DATA2_13 DATA2_14 DATA2_15
+ SLIN1_0 SLIN1_1 SLIN1_2 SLIN1_3 SLIN1_4 SLIN1_5 SLIN1_6 SLIN1_7 SLIN1_8
+ SLIN1_9 SLIN1_10 SLIN1_11 SLIN1_12 SLIN1_13 SLIN1_14 SLIN1_15
+ SLIN2_0 SLIN2_1 SLIN2_2 SLIN2_3 SLIN2_4 SLIN2_5 SLIN2_6 SLIN2_7 SLIN2_8
+ SLIN2_9 SLIN2_10 SLIN2_11 SLIN2_12 SLIN2_13 SLIN2_14 SLIN2_15
+ MLEN MLRST
+ MLSO_0 MLSO_1 MLSO_2 MLSO_3 MLSO_4 MLSO_5 MLSO_6 MLSO_7 MLSO_8 MLSO_9
+ MLSO_10 MLSO_11 MLSO_12 MLSO_13 MLSO_14 MLSO_15
+ SLEEP VDDM VSS

XDOMAINS
+ WLIN_0 WLIN_1 WLIN_2 WLIN_3 WLIN_4 WLIN_5 WLIN_6 WLIN_7 WLIN_8 WLIN_9
+ WLIN_10 WLIN_11 WLIN_12 WLIN_13 WLIN_14 WLIN_15
+ WE
+ DATA1_0 DATA1_1 DATA1_2 DATA1_3 DATA1_4 DATA1_5 DATA1_6 DATA1_7 DATA1_8
+ DATA1_9 DATA1_10 DATA1_11 DATA1_12 DATA1_13 DATA1_14 DATA1_15
+ DATA2_0 DATA2_1 DATA2_2 DATA2_3 DATA2_4 DATA2_5 DATA2_6 DATA2_7 DATA2_8
+ DATA2_9 DATA2_10 DATA2_11 DATA2_12 DATA2_13 DATA2_14 DATA2_15
+ SLIN1_0 SLIN1_1 SLIN1_2 SLIN1_3 SLIN1_4 SLIN1_5 SLIN1_6 SLIN1_7 SLIN1_8
+ SLIN1_9 SLIN1_10 SLIN1_11 SLIN1_12 SLIN1_13 SLIN1_14 SLIN1_15
+ SLIN2_0 SLIN2_1 SLIN2_2 SLIN2_3 SLIN2_4 SLIN2_5 SLIN2_6 SLIN2_7 SLIN2_8
+ SLIN2_9 SLIN2_10 SLIN2_11 SLIN2_12 SLIN2_13 SLIN2_14 SLIN2_15
+ MLEN MLRST
+ MLSO_0 MLSO_1 MLSO_2 MLSO_3 MLSO_4 MLSO_5 MLSO_6 MLSO_7 MLSO_8 MLSO_9
+ MLSO_10 MLSO_11 MLSO_12 MLSO_13 MLSO_14 MLSO_15
+ SLEEP VDDM VDDM VDDM VSS tcam16x16_domains

.ends tcam16x16
