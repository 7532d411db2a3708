* =============================================================================
* tcam64.spice  Wramsa bank, four 16-word segments of 16 ternary digits
* =============================================================================

.include word.spice
.include dummy_sense.spice
.include periphery.spice
.include segment_sl_driver.spice
.include segment_en_gate.spice
.include segment_rst_gate.spice
.include sleep_buffer.spice
.include array_switch.spice
.include driver_header.spice
.include vddp_decap.spice

* The supply port is named VDDM. ngspice puts braces around a node named like
* a .param (vdd) when it stands past the 99th node of an instance line, which
* leaves it floating, and the word and segment instances below are longer.
* Each segment has its own array rails and driver supply, switched by its
* own sleep buffer from the bank's SLEEP, so a segment's rails carry 512
* cells as in the 16-word macro.

* -----------------------------------------------------------------------------
* Search side of one segment
* -----------------------------------------------------------------------------
* Global search lines, MLEN and MLRST enter through gates on the segment's
* enable SEGEN. With SEGEN low every local SL stays low, the local MLEN stays
* low and the reset stays on, so no feed of the segment turns on and its
* lines do not move. MLRST alone would not do, because MPE would still open
* while MLOFF never rises, and every start device would feed its reset line
* for the whole MLEN phase.

.subckt tcam64_search
+ SLIN1_0 SLIN1_1 SLIN1_2 SLIN1_3 SLIN1_4 SLIN1_5 SLIN1_6 SLIN1_7 SLIN1_8
+ SLIN1_9 SLIN1_10 SLIN1_11 SLIN1_12 SLIN1_13 SLIN1_14 SLIN1_15 SLIN2_0
+ SLIN2_1 SLIN2_2 SLIN2_3 SLIN2_4 SLIN2_5 SLIN2_6 SLIN2_7 SLIN2_8 SLIN2_9
+ SLIN2_10 SLIN2_11 SLIN2_12 SLIN2_13 SLIN2_14 SLIN2_15 MLEN MLRST SEGEN
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B RST MLOFF VDDP
+ VDDM VSS SLEEP_B

* search lines, on the gated driver supply
XSD1_0   SLIN1_0   SEGEN SL1_0   VDDP VSS segment_sl_driver
XSD1_1   SLIN1_1   SEGEN SL1_1   VDDP VSS segment_sl_driver
XSD1_2   SLIN1_2   SEGEN SL1_2   VDDP VSS segment_sl_driver
XSD1_3   SLIN1_3   SEGEN SL1_3   VDDP VSS segment_sl_driver
XSD1_4   SLIN1_4   SEGEN SL1_4   VDDP VSS segment_sl_driver
XSD1_5   SLIN1_5   SEGEN SL1_5   VDDP VSS segment_sl_driver
XSD1_6   SLIN1_6   SEGEN SL1_6   VDDP VSS segment_sl_driver
XSD1_7   SLIN1_7   SEGEN SL1_7   VDDP VSS segment_sl_driver
XSD1_8   SLIN1_8   SEGEN SL1_8   VDDP VSS segment_sl_driver
XSD1_9   SLIN1_9   SEGEN SL1_9   VDDP VSS segment_sl_driver
XSD1_10  SLIN1_10  SEGEN SL1_10  VDDP VSS segment_sl_driver
XSD1_11  SLIN1_11  SEGEN SL1_11  VDDP VSS segment_sl_driver
XSD1_12  SLIN1_12  SEGEN SL1_12  VDDP VSS segment_sl_driver
XSD1_13  SLIN1_13  SEGEN SL1_13  VDDP VSS segment_sl_driver
XSD1_14  SLIN1_14  SEGEN SL1_14  VDDP VSS segment_sl_driver
XSD1_15  SLIN1_15  SEGEN SL1_15  VDDP VSS segment_sl_driver
XSD2_0   SLIN2_0   SEGEN SL2_0   VDDP VSS segment_sl_driver
XSD2_1   SLIN2_1   SEGEN SL2_1   VDDP VSS segment_sl_driver
XSD2_2   SLIN2_2   SEGEN SL2_2   VDDP VSS segment_sl_driver
XSD2_3   SLIN2_3   SEGEN SL2_3   VDDP VSS segment_sl_driver
XSD2_4   SLIN2_4   SEGEN SL2_4   VDDP VSS segment_sl_driver
XSD2_5   SLIN2_5   SEGEN SL2_5   VDDP VSS segment_sl_driver
XSD2_6   SLIN2_6   SEGEN SL2_6   VDDP VSS segment_sl_driver
XSD2_7   SLIN2_7   SEGEN SL2_7   VDDP VSS segment_sl_driver
XSD2_8   SLIN2_8   SEGEN SL2_8   VDDP VSS segment_sl_driver
XSD2_9   SLIN2_9   SEGEN SL2_9   VDDP VSS segment_sl_driver
XSD2_10  SLIN2_10  SEGEN SL2_10  VDDP VSS segment_sl_driver
XSD2_11  SLIN2_11  SEGEN SL2_11  VDDP VSS segment_sl_driver
XSD2_12  SLIN2_12  SEGEN SL2_12  VDDP VSS segment_sl_driver
XSD2_13  SLIN2_13  SEGEN SL2_13  VDDP VSS segment_sl_driver
XSD2_14  SLIN2_14  SEGEN SL2_14  VDDP VSS segment_sl_driver
XSD2_15  SLIN2_15  SEGEN SL2_15  VDDP VSS segment_sl_driver

* sense control
XENG  MLEN   SEGEN  MLEN_L VDDM VSS segment_en_gate
XEN   MLEN_L MLEN_B VDDM   VSS  RST SLEEP_B en_driver
XRSTG MLRST  SEGEN  RST_L  VDDM VSS segment_rst_gate
XRST  RST_L  RST    VDDM   VSS  MLEN_L rst_driver

* SEGEN wire
* SEGEN runs along the segment's driver column beside the local MLEN_B. The
* search and control lines themselves cross the drawn leaves, which carry
* their wire.
XCSEGEN  SEGEN  VSS cparasitic c=14f

.ends tcam64_search

* -----------------------------------------------------------------------------
* One segment
* -----------------------------------------------------------------------------
* Each segment has its own write drivers and bit lines, so that a bit line
* carries 16 rows as in the 16-word macro and the write timing of that macro
* holds unchanged. WE and DATA are shared by the four segments, and WE is
* buffered in each segment because it would otherwise carry 128 write driver
* inputs.

.subckt tcam64_segment
+ WLIN_0 WLIN_1 WLIN_2 WLIN_3 WLIN_4 WLIN_5 WLIN_6 WLIN_7 WLIN_8 WLIN_9
+ WLIN_10 WLIN_11 WLIN_12 WLIN_13 WLIN_14 WLIN_15 WE DATA1_0 DATA1_1 DATA1_2
+ DATA1_3 DATA1_4 DATA1_5 DATA1_6 DATA1_7 DATA1_8 DATA1_9 DATA1_10 DATA1_11
+ DATA1_12 DATA1_13 DATA1_14 DATA1_15 DATA2_0 DATA2_1 DATA2_2 DATA2_3 DATA2_4
+ DATA2_5 DATA2_6 DATA2_7 DATA2_8 DATA2_9 DATA2_10 DATA2_11 DATA2_12 DATA2_13
+ DATA2_14 DATA2_15 SLIN1_0 SLIN1_1 SLIN1_2 SLIN1_3 SLIN1_4 SLIN1_5 SLIN1_6
+ SLIN1_7 SLIN1_8 SLIN1_9 SLIN1_10 SLIN1_11 SLIN1_12 SLIN1_13 SLIN1_14
+ SLIN1_15 SLIN2_0 SLIN2_1 SLIN2_2 SLIN2_3 SLIN2_4 SLIN2_5 SLIN2_6 SLIN2_7
+ SLIN2_8 SLIN2_9 SLIN2_10 SLIN2_11 SLIN2_12 SLIN2_13 SLIN2_14 SLIN2_15 MLEN
+ MLRST SEGEN MLSO_0 MLSO_1 MLSO_2 MLSO_3 MLSO_4 MLSO_5 MLSO_6 MLSO_7 MLSO_8
+ MLSO_9 MLSO_10 MLSO_11 MLSO_12 MLSO_13 MLSO_14 MLSO_15 SLEEP VDDM VSS

* -----------------------------------------------------------------------------
* Sleep control and switches
* -----------------------------------------------------------------------------

XSLEEP SLEEP      SLEEP_GATE SLEEP_B   VDDM VSS sleep_buffer
XARRAY SLEEP_GATE SLEEP_B    VDDA VSSA VDDM VSS array_switch
XDRIVE SLEEP_GATE VDDP       VDDM VSS VDDA VSSA driver_header

* -----------------------------------------------------------------------------
* Drivers and line wires
* -----------------------------------------------------------------------------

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

* write enable repeater
* A word-line buffer drives the segment's 32 WE inputs and 14 fF of wire,
* about 55 fF. WE rises a full edge ahead of WL, so its slower edge is not
* timed.
XWEB  WE   WE_L VDDP VSS wl_driver
XCWE  WE_L VSS  cparasitic c=14f

XWRITE
+ WLIN_0 WLIN_1 WLIN_2 WLIN_3 WLIN_4 WLIN_5 WLIN_6 WLIN_7 WLIN_8 WLIN_9
+ WLIN_10 WLIN_11 WLIN_12 WLIN_13 WLIN_14 WLIN_15 WE_L DATA1_0 DATA1_1
+ DATA1_2 DATA1_3 DATA1_4 DATA1_5 DATA1_6 DATA1_7 DATA1_8 DATA1_9 DATA1_10
+ DATA1_11 DATA1_12 DATA1_13 DATA1_14 DATA1_15 DATA2_0 DATA2_1 DATA2_2
+ DATA2_3 DATA2_4 DATA2_5 DATA2_6 DATA2_7 DATA2_8 DATA2_9 DATA2_10 DATA2_11
+ DATA2_12 DATA2_13 DATA2_14 DATA2_15 WL_0 WL_1 WL_2 WL_3 WL_4 WL_5 WL_6 WL_7
+ WL_8 WL_9 WL_10 WL_11 WL_12 WL_13 WL_14 WL_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4
+ BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15
+ BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5 BLB1_6 BLB1_7 BLB1_8 BLB1_9
+ BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15 BL2_0 BL2_1 BL2_2 BL2_3
+ BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11 BL2_12 BL2_13 BL2_14
+ BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5 BLB2_6 BLB2_7 BLB2_8
+ BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15 VDDP VSS
+ SLIN1_0 SLIN1_1 SLIN1_2 SLIN1_3 SLIN1_4 SLIN1_5 SLIN1_6 SLIN1_7 SLIN1_8
+ SLIN1_9 SLIN1_10 SLIN1_11 SLIN1_12 SLIN1_13 SLIN1_14 SLIN1_15 SLIN2_0
+ SLIN2_1 SLIN2_2 SLIN2_3 SLIN2_4 SLIN2_5 SLIN2_6 SLIN2_7 SLIN2_8 SLIN2_9
+ SLIN2_10 SLIN2_11 SLIN2_12 SLIN2_13 SLIN2_14 SLIN2_15 SLEEP_GATE VDDA VSSA
+ VDDM
+ write_periphery

* driver supply decoupling, one capacitor a digit column as in the macro
XDC0  VDDP VSS SLIN1_0 SLIN2_0 BL1_0 BLB1_0 BL2_0 BLB2_0 vddp_decap
XDC1  VDDP VSS SLIN1_1 SLIN2_1 BL1_1 BLB1_1 BL2_1 BLB2_1 vddp_decap
XDC2  VDDP VSS SLIN1_2 SLIN2_2 BL1_2 BLB1_2 BL2_2 BLB2_2 vddp_decap
XDC3  VDDP VSS SLIN1_3 SLIN2_3 BL1_3 BLB1_3 BL2_3 BLB2_3 vddp_decap
XDC4  VDDP VSS SLIN1_4 SLIN2_4 BL1_4 BLB1_4 BL2_4 BLB2_4 vddp_decap
XDC5  VDDP VSS SLIN1_5 SLIN2_5 BL1_5 BLB1_5 BL2_5 BLB2_5 vddp_decap
XDC6  VDDP VSS SLIN1_6 SLIN2_6 BL1_6 BLB1_6 BL2_6 BLB2_6 vddp_decap
XDC7  VDDP VSS SLIN1_7 SLIN2_7 BL1_7 BLB1_7 BL2_7 BLB2_7 vddp_decap
XDC8  VDDP VSS SLIN1_8 SLIN2_8 BL1_8 BLB1_8 BL2_8 BLB2_8 vddp_decap
XDC9  VDDP VSS SLIN1_9 SLIN2_9 BL1_9 BLB1_9 BL2_9 BLB2_9 vddp_decap
XDC10 VDDP VSS SLIN1_10 SLIN2_10 BL1_10 BLB1_10 BL2_10 BLB2_10 vddp_decap
XDC11 VDDP VSS SLIN1_11 SLIN2_11 BL1_11 BLB1_11 BL2_11 BLB2_11 vddp_decap
XDC12 VDDP VSS SLIN1_12 SLIN2_12 BL1_12 BLB1_12 BL2_12 BLB2_12 vddp_decap
XDC13 VDDP VSS SLIN1_13 SLIN2_13 BL1_13 BLB1_13 BL2_13 BLB2_13 vddp_decap
XDC14 VDDP VSS SLIN1_14 SLIN2_14 BL1_14 BLB1_14 BL2_14 BLB2_14 vddp_decap
XDC15 VDDP VSS SLIN1_15 SLIN2_15 BL1_15 BLB1_15 BL2_15 BLB2_15 vddp_decap

* -----------------------------------------------------------------------------
* Words
* -----------------------------------------------------------------------------

XW0 WL_0
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5
+ BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5
+ BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B MLOFF RST ML_0
+ TRIG_0 MLSO_0 VDDA VSSA VDDM VSS SLEEP_B word

XW1 WL_1
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5
+ BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5
+ BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B MLOFF RST ML_1
+ TRIG_1 MLSO_1 VDDA VSSA VDDM VSS SLEEP_B word

XW2 WL_2
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5
+ BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5
+ BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B MLOFF RST ML_2
+ TRIG_2 MLSO_2 VDDA VSSA VDDM VSS SLEEP_B word

XW3 WL_3
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5
+ BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5
+ BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B MLOFF RST ML_3
+ TRIG_3 MLSO_3 VDDA VSSA VDDM VSS SLEEP_B word

XW4 WL_4
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5
+ BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5
+ BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B MLOFF RST ML_4
+ TRIG_4 MLSO_4 VDDA VSSA VDDM VSS SLEEP_B word

XW5 WL_5
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5
+ BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5
+ BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B MLOFF RST ML_5
+ TRIG_5 MLSO_5 VDDA VSSA VDDM VSS SLEEP_B word

XW6 WL_6
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5
+ BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5
+ BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B MLOFF RST ML_6
+ TRIG_6 MLSO_6 VDDA VSSA VDDM VSS SLEEP_B word

XW7 WL_7
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5
+ BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5
+ BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B MLOFF RST ML_7
+ TRIG_7 MLSO_7 VDDA VSSA VDDM VSS SLEEP_B word

XW8 WL_8
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5
+ BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5
+ BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B MLOFF RST ML_8
+ TRIG_8 MLSO_8 VDDA VSSA VDDM VSS SLEEP_B word

XW9 WL_9
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5
+ BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5
+ BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B MLOFF RST ML_9
+ TRIG_9 MLSO_9 VDDA VSSA VDDM VSS SLEEP_B word

XW10 WL_10
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5
+ BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5
+ BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B MLOFF RST
+ ML_10 TRIG_10 MLSO_10 VDDA VSSA VDDM VSS SLEEP_B word

XW11 WL_11
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5
+ BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5
+ BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B MLOFF RST
+ ML_11 TRIG_11 MLSO_11 VDDA VSSA VDDM VSS SLEEP_B word

XW12 WL_12
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5
+ BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5
+ BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B MLOFF RST
+ ML_12 TRIG_12 MLSO_12 VDDA VSSA VDDM VSS SLEEP_B word

XW13 WL_13
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5
+ BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5
+ BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B MLOFF RST
+ ML_13 TRIG_13 MLSO_13 VDDA VSSA VDDM VSS SLEEP_B word

XW14 WL_14
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5
+ BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5
+ BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B MLOFF RST
+ ML_14 TRIG_14 MLSO_14 VDDA VSSA VDDM VSS SLEEP_B word

XW15 WL_15
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5
+ BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5
+ BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B MLOFF RST
+ ML_15 TRIG_15 MLSO_15 VDDA VSSA VDDM VSS SLEEP_B word

* -----------------------------------------------------------------------------
* Dummy word
* -----------------------------------------------------------------------------

XDUMMY
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7
+ SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B RST SLEEP_B
+ ML_DUMMY TRIG_DUMMY MLOFF VDDM VSS dummy_sense

.ends tcam64_segment

* -----------------------------------------------------------------------------
* Bank
* -----------------------------------------------------------------------------
* Word w is word w mod 16 of segment w div 16. The global search lines, MLEN,
* MLRST, WE and DATA run along all four segments, four times the length of a
* segment's line.

.subckt tcam64
+ WLIN_0 WLIN_1 WLIN_2 WLIN_3 WLIN_4 WLIN_5 WLIN_6 WLIN_7 WLIN_8 WLIN_9
+ WLIN_10 WLIN_11 WLIN_12 WLIN_13 WLIN_14 WLIN_15 WLIN_16 WLIN_17 WLIN_18
+ WLIN_19 WLIN_20 WLIN_21 WLIN_22 WLIN_23 WLIN_24 WLIN_25 WLIN_26 WLIN_27
+ WLIN_28 WLIN_29 WLIN_30 WLIN_31 WLIN_32 WLIN_33 WLIN_34 WLIN_35 WLIN_36
+ WLIN_37 WLIN_38 WLIN_39 WLIN_40 WLIN_41 WLIN_42 WLIN_43 WLIN_44 WLIN_45
+ WLIN_46 WLIN_47 WLIN_48 WLIN_49 WLIN_50 WLIN_51 WLIN_52 WLIN_53 WLIN_54
+ WLIN_55 WLIN_56 WLIN_57 WLIN_58 WLIN_59 WLIN_60 WLIN_61 WLIN_62 WLIN_63 WE
+ DATA1_0 DATA1_1 DATA1_2 DATA1_3 DATA1_4 DATA1_5 DATA1_6 DATA1_7 DATA1_8
+ DATA1_9 DATA1_10 DATA1_11 DATA1_12 DATA1_13 DATA1_14 DATA1_15 DATA2_0
+ DATA2_1 DATA2_2 DATA2_3 DATA2_4 DATA2_5 DATA2_6 DATA2_7 DATA2_8 DATA2_9
+ DATA2_10 DATA2_11 DATA2_12 DATA2_13 DATA2_14 DATA2_15 SLIN1_0 SLIN1_1
+ SLIN1_2 SLIN1_3 SLIN1_4 SLIN1_5 SLIN1_6 SLIN1_7 SLIN1_8 SLIN1_9 SLIN1_10
+ SLIN1_11 SLIN1_12 SLIN1_13 SLIN1_14 SLIN1_15 SLIN2_0 SLIN2_1 SLIN2_2
+ SLIN2_3 SLIN2_4 SLIN2_5 SLIN2_6 SLIN2_7 SLIN2_8 SLIN2_9 SLIN2_10 SLIN2_11
+ SLIN2_12 SLIN2_13 SLIN2_14 SLIN2_15 MLEN MLRST SEGEN_0 SEGEN_1 SEGEN_2
+ SEGEN_3 MLSO_0 MLSO_1 MLSO_2 MLSO_3 MLSO_4 MLSO_5 MLSO_6 MLSO_7 MLSO_8
+ MLSO_9 MLSO_10 MLSO_11 MLSO_12 MLSO_13 MLSO_14 MLSO_15 MLSO_16 MLSO_17
+ MLSO_18 MLSO_19 MLSO_20 MLSO_21 MLSO_22 MLSO_23 MLSO_24 MLSO_25 MLSO_26
+ MLSO_27 MLSO_28 MLSO_29 MLSO_30 MLSO_31 MLSO_32 MLSO_33 MLSO_34 MLSO_35
+ MLSO_36 MLSO_37 MLSO_38 MLSO_39 MLSO_40 MLSO_41 MLSO_42 MLSO_43 MLSO_44
+ MLSO_45 MLSO_46 MLSO_47 MLSO_48 MLSO_49 MLSO_50 MLSO_51 MLSO_52 MLSO_53
+ MLSO_54 MLSO_55 MLSO_56 MLSO_57 MLSO_58 MLSO_59 MLSO_60 MLSO_61 MLSO_62
+ MLSO_63 SLEEP VDDM VSS

* -----------------------------------------------------------------------------
* Segments
* -----------------------------------------------------------------------------

XSEG0
+ WLIN_0 WLIN_1 WLIN_2 WLIN_3 WLIN_4 WLIN_5 WLIN_6 WLIN_7 WLIN_8 WLIN_9
+ WLIN_10 WLIN_11 WLIN_12 WLIN_13 WLIN_14 WLIN_15 WE DATA1_0 DATA1_1 DATA1_2
+ DATA1_3 DATA1_4 DATA1_5 DATA1_6 DATA1_7 DATA1_8 DATA1_9 DATA1_10 DATA1_11
+ DATA1_12 DATA1_13 DATA1_14 DATA1_15 DATA2_0 DATA2_1 DATA2_2 DATA2_3 DATA2_4
+ DATA2_5 DATA2_6 DATA2_7 DATA2_8 DATA2_9 DATA2_10 DATA2_11 DATA2_12 DATA2_13
+ DATA2_14 DATA2_15 SLIN1_0 SLIN1_1 SLIN1_2 SLIN1_3 SLIN1_4 SLIN1_5 SLIN1_6
+ SLIN1_7 SLIN1_8 SLIN1_9 SLIN1_10 SLIN1_11 SLIN1_12 SLIN1_13 SLIN1_14
+ SLIN1_15 SLIN2_0 SLIN2_1 SLIN2_2 SLIN2_3 SLIN2_4 SLIN2_5 SLIN2_6 SLIN2_7
+ SLIN2_8 SLIN2_9 SLIN2_10 SLIN2_11 SLIN2_12 SLIN2_13 SLIN2_14 SLIN2_15 MLEN
+ MLRST SEGEN_0 MLSO_0 MLSO_1 MLSO_2 MLSO_3 MLSO_4 MLSO_5 MLSO_6 MLSO_7
+ MLSO_8 MLSO_9 MLSO_10 MLSO_11 MLSO_12 MLSO_13 MLSO_14 MLSO_15 SLEEP VDDM
+ VSS tcam64_segment

XSEG1
+ WLIN_16 WLIN_17 WLIN_18 WLIN_19 WLIN_20 WLIN_21 WLIN_22 WLIN_23 WLIN_24
+ WLIN_25 WLIN_26 WLIN_27 WLIN_28 WLIN_29 WLIN_30 WLIN_31 WE DATA1_0 DATA1_1
+ DATA1_2 DATA1_3 DATA1_4 DATA1_5 DATA1_6 DATA1_7 DATA1_8 DATA1_9 DATA1_10
+ DATA1_11 DATA1_12 DATA1_13 DATA1_14 DATA1_15 DATA2_0 DATA2_1 DATA2_2
+ DATA2_3 DATA2_4 DATA2_5 DATA2_6 DATA2_7 DATA2_8 DATA2_9 DATA2_10 DATA2_11
+ DATA2_12 DATA2_13 DATA2_14 DATA2_15 SLIN1_0 SLIN1_1 SLIN1_2 SLIN1_3 SLIN1_4
+ SLIN1_5 SLIN1_6 SLIN1_7 SLIN1_8 SLIN1_9 SLIN1_10 SLIN1_11 SLIN1_12 SLIN1_13
+ SLIN1_14 SLIN1_15 SLIN2_0 SLIN2_1 SLIN2_2 SLIN2_3 SLIN2_4 SLIN2_5 SLIN2_6
+ SLIN2_7 SLIN2_8 SLIN2_9 SLIN2_10 SLIN2_11 SLIN2_12 SLIN2_13 SLIN2_14
+ SLIN2_15 MLEN MLRST SEGEN_1 MLSO_16 MLSO_17 MLSO_18 MLSO_19 MLSO_20 MLSO_21
+ MLSO_22 MLSO_23 MLSO_24 MLSO_25 MLSO_26 MLSO_27 MLSO_28 MLSO_29 MLSO_30
+ MLSO_31 SLEEP VDDM VSS tcam64_segment

XSEG2
+ WLIN_32 WLIN_33 WLIN_34 WLIN_35 WLIN_36 WLIN_37 WLIN_38 WLIN_39 WLIN_40
+ WLIN_41 WLIN_42 WLIN_43 WLIN_44 WLIN_45 WLIN_46 WLIN_47 WE DATA1_0 DATA1_1
+ DATA1_2 DATA1_3 DATA1_4 DATA1_5 DATA1_6 DATA1_7 DATA1_8 DATA1_9 DATA1_10
+ DATA1_11 DATA1_12 DATA1_13 DATA1_14 DATA1_15 DATA2_0 DATA2_1 DATA2_2
+ DATA2_3 DATA2_4 DATA2_5 DATA2_6 DATA2_7 DATA2_8 DATA2_9 DATA2_10 DATA2_11
+ DATA2_12 DATA2_13 DATA2_14 DATA2_15 SLIN1_0 SLIN1_1 SLIN1_2 SLIN1_3 SLIN1_4
+ SLIN1_5 SLIN1_6 SLIN1_7 SLIN1_8 SLIN1_9 SLIN1_10 SLIN1_11 SLIN1_12 SLIN1_13
+ SLIN1_14 SLIN1_15 SLIN2_0 SLIN2_1 SLIN2_2 SLIN2_3 SLIN2_4 SLIN2_5 SLIN2_6
+ SLIN2_7 SLIN2_8 SLIN2_9 SLIN2_10 SLIN2_11 SLIN2_12 SLIN2_13 SLIN2_14
+ SLIN2_15 MLEN MLRST SEGEN_2 MLSO_32 MLSO_33 MLSO_34 MLSO_35 MLSO_36 MLSO_37
+ MLSO_38 MLSO_39 MLSO_40 MLSO_41 MLSO_42 MLSO_43 MLSO_44 MLSO_45 MLSO_46
+ MLSO_47 SLEEP VDDM VSS tcam64_segment

XSEG3
+ WLIN_48 WLIN_49 WLIN_50 WLIN_51 WLIN_52 WLIN_53 WLIN_54 WLIN_55 WLIN_56
+ WLIN_57 WLIN_58 WLIN_59 WLIN_60 WLIN_61 WLIN_62 WLIN_63 WE DATA1_0 DATA1_1
+ DATA1_2 DATA1_3 DATA1_4 DATA1_5 DATA1_6 DATA1_7 DATA1_8 DATA1_9 DATA1_10
+ DATA1_11 DATA1_12 DATA1_13 DATA1_14 DATA1_15 DATA2_0 DATA2_1 DATA2_2
+ DATA2_3 DATA2_4 DATA2_5 DATA2_6 DATA2_7 DATA2_8 DATA2_9 DATA2_10 DATA2_11
+ DATA2_12 DATA2_13 DATA2_14 DATA2_15 SLIN1_0 SLIN1_1 SLIN1_2 SLIN1_3 SLIN1_4
+ SLIN1_5 SLIN1_6 SLIN1_7 SLIN1_8 SLIN1_9 SLIN1_10 SLIN1_11 SLIN1_12 SLIN1_13
+ SLIN1_14 SLIN1_15 SLIN2_0 SLIN2_1 SLIN2_2 SLIN2_3 SLIN2_4 SLIN2_5 SLIN2_6
+ SLIN2_7 SLIN2_8 SLIN2_9 SLIN2_10 SLIN2_11 SLIN2_12 SLIN2_13 SLIN2_14
+ SLIN2_15 MLEN MLRST SEGEN_3 MLSO_48 MLSO_49 MLSO_50 MLSO_51 MLSO_52 MLSO_53
+ MLSO_54 MLSO_55 MLSO_56 MLSO_57 MLSO_58 MLSO_59 MLSO_60 MLSO_61 MLSO_62
+ MLSO_63 SLEEP VDDM VSS tcam64_segment

* -----------------------------------------------------------------------------
* Global wires
* -----------------------------------------------------------------------------

XCMLEN  MLEN  VSS cparasitic c=56f
XCMLRST MLRST VSS cparasitic c=56f
XCWE    WE    VSS cparasitic c=56f
XCDATA1_0   DATA1_0   VSS cparasitic c=56f
XCDATA1_1   DATA1_1   VSS cparasitic c=56f
XCDATA1_2   DATA1_2   VSS cparasitic c=56f
XCDATA1_3   DATA1_3   VSS cparasitic c=56f
XCDATA1_4   DATA1_4   VSS cparasitic c=56f
XCDATA1_5   DATA1_5   VSS cparasitic c=56f
XCDATA1_6   DATA1_6   VSS cparasitic c=56f
XCDATA1_7   DATA1_7   VSS cparasitic c=56f
XCDATA1_8   DATA1_8   VSS cparasitic c=56f
XCDATA1_9   DATA1_9   VSS cparasitic c=56f
XCDATA1_10  DATA1_10  VSS cparasitic c=56f
XCDATA1_11  DATA1_11  VSS cparasitic c=56f
XCDATA1_12  DATA1_12  VSS cparasitic c=56f
XCDATA1_13  DATA1_13  VSS cparasitic c=56f
XCDATA1_14  DATA1_14  VSS cparasitic c=56f
XCDATA1_15  DATA1_15  VSS cparasitic c=56f
XCDATA2_0   DATA2_0   VSS cparasitic c=56f
XCDATA2_1   DATA2_1   VSS cparasitic c=56f
XCDATA2_2   DATA2_2   VSS cparasitic c=56f
XCDATA2_3   DATA2_3   VSS cparasitic c=56f
XCDATA2_4   DATA2_4   VSS cparasitic c=56f
XCDATA2_5   DATA2_5   VSS cparasitic c=56f
XCDATA2_6   DATA2_6   VSS cparasitic c=56f
XCDATA2_7   DATA2_7   VSS cparasitic c=56f
XCDATA2_8   DATA2_8   VSS cparasitic c=56f
XCDATA2_9   DATA2_9   VSS cparasitic c=56f
XCDATA2_10  DATA2_10  VSS cparasitic c=56f
XCDATA2_11  DATA2_11  VSS cparasitic c=56f
XCDATA2_12  DATA2_12  VSS cparasitic c=56f
XCDATA2_13  DATA2_13  VSS cparasitic c=56f
XCDATA2_14  DATA2_14  VSS cparasitic c=56f
XCDATA2_15  DATA2_15  VSS cparasitic c=56f
XCSLIN1_0   SLIN1_0   VSS cparasitic c=56f
XCSLIN1_1   SLIN1_1   VSS cparasitic c=56f
XCSLIN1_2   SLIN1_2   VSS cparasitic c=56f
XCSLIN1_3   SLIN1_3   VSS cparasitic c=56f
XCSLIN1_4   SLIN1_4   VSS cparasitic c=56f
XCSLIN1_5   SLIN1_5   VSS cparasitic c=56f
XCSLIN1_6   SLIN1_6   VSS cparasitic c=56f
XCSLIN1_7   SLIN1_7   VSS cparasitic c=56f
XCSLIN1_8   SLIN1_8   VSS cparasitic c=56f
XCSLIN1_9   SLIN1_9   VSS cparasitic c=56f
XCSLIN1_10  SLIN1_10  VSS cparasitic c=56f
XCSLIN1_11  SLIN1_11  VSS cparasitic c=56f
XCSLIN1_12  SLIN1_12  VSS cparasitic c=56f
XCSLIN1_13  SLIN1_13  VSS cparasitic c=56f
XCSLIN1_14  SLIN1_14  VSS cparasitic c=56f
XCSLIN1_15  SLIN1_15  VSS cparasitic c=56f
XCSLIN2_0   SLIN2_0   VSS cparasitic c=56f
XCSLIN2_1   SLIN2_1   VSS cparasitic c=56f
XCSLIN2_2   SLIN2_2   VSS cparasitic c=56f
XCSLIN2_3   SLIN2_3   VSS cparasitic c=56f
XCSLIN2_4   SLIN2_4   VSS cparasitic c=56f
XCSLIN2_5   SLIN2_5   VSS cparasitic c=56f
XCSLIN2_6   SLIN2_6   VSS cparasitic c=56f
XCSLIN2_7   SLIN2_7   VSS cparasitic c=56f
XCSLIN2_8   SLIN2_8   VSS cparasitic c=56f
XCSLIN2_9   SLIN2_9   VSS cparasitic c=56f
XCSLIN2_10  SLIN2_10  VSS cparasitic c=56f
XCSLIN2_11  SLIN2_11  VSS cparasitic c=56f
XCSLIN2_12  SLIN2_12  VSS cparasitic c=56f
XCSLIN2_13  SLIN2_13  VSS cparasitic c=56f
XCSLIN2_14  SLIN2_14  VSS cparasitic c=56f
XCSLIN2_15  SLIN2_15  VSS cparasitic c=56f

.ends tcam64
