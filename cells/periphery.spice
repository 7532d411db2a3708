* =============================================================================
* periphery.spice  Column band, word-line column and sense drivers
* =============================================================================
* The search and write halves are separate subcircuits, so that the sense
* benches, which never write, do not carry 512 idle write devices. tcam16x16
* and every bench take their drivers from here, as drawn leaves. No line
* carries a wire load here, because every line crosses the leaves as drawn.

.include sl_column.spice
.include vddp_decap.spice
.include write_column.spice
.include wl_row.spice
.include en_driver.spice
.include rst_driver.spice

* -----------------------------------------------------------------------------
* Search side
* -----------------------------------------------------------------------------
* The search-line drivers and the decoupling sit on the gated VDDP, the
* enable and reset drivers on VDDM, which is never gated, so that MLEN_B and
* MLRST hold every feed off in sleep. The bit lines cross these leaves on
* their way up from the write drivers.

.subckt search_periphery
+ SLIN1_0 SLIN1_1 SLIN1_2 SLIN1_3 SLIN1_4 SLIN1_5 SLIN1_6 SLIN1_7 SLIN1_8
+ SLIN1_9 SLIN1_10 SLIN1_11 SLIN1_12 SLIN1_13 SLIN1_14 SLIN1_15 SLIN2_0
+ SLIN2_1 SLIN2_2 SLIN2_3 SLIN2_4 SLIN2_5 SLIN2_6 SLIN2_7 SLIN2_8 SLIN2_9
+ SLIN2_10 SLIN2_11 SLIN2_12 SLIN2_13 SLIN2_14 SLIN2_15 MLEN MLRST SL1_0
+ SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11 SL1_12
+ SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7 SL2_8
+ SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B RST VDDP VDDM VSS
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5
+ BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5
+ BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ SLEEP_B

* search lines
XSC0  SLIN1_0 SLIN2_0 SL1_0 SL2_0 VDDP VSS BL1_0 BLB1_0 BL2_0 BLB2_0 SLEEP_B sl_column
XSC1  SLIN1_1 SLIN2_1 SL1_1 SL2_1 VDDP VSS BL1_1 BLB1_1 BL2_1 BLB2_1 SLEEP_B sl_column
XSC2  SLIN1_2 SLIN2_2 SL1_2 SL2_2 VDDP VSS BL1_2 BLB1_2 BL2_2 BLB2_2 SLEEP_B sl_column
XSC3  SLIN1_3 SLIN2_3 SL1_3 SL2_3 VDDP VSS BL1_3 BLB1_3 BL2_3 BLB2_3 SLEEP_B sl_column
XSC4  SLIN1_4 SLIN2_4 SL1_4 SL2_4 VDDP VSS BL1_4 BLB1_4 BL2_4 BLB2_4 SLEEP_B sl_column
XSC5  SLIN1_5 SLIN2_5 SL1_5 SL2_5 VDDP VSS BL1_5 BLB1_5 BL2_5 BLB2_5 SLEEP_B sl_column
XSC6  SLIN1_6 SLIN2_6 SL1_6 SL2_6 VDDP VSS BL1_6 BLB1_6 BL2_6 BLB2_6 SLEEP_B sl_column
XSC7  SLIN1_7 SLIN2_7 SL1_7 SL2_7 VDDP VSS BL1_7 BLB1_7 BL2_7 BLB2_7 SLEEP_B sl_column
XSC8  SLIN1_8 SLIN2_8 SL1_8 SL2_8 VDDP VSS BL1_8 BLB1_8 BL2_8 BLB2_8 SLEEP_B sl_column
XSC9  SLIN1_9 SLIN2_9 SL1_9 SL2_9 VDDP VSS BL1_9 BLB1_9 BL2_9 BLB2_9 SLEEP_B sl_column
XSC10 SLIN1_10 SLIN2_10 SL1_10 SL2_10 VDDP VSS BL1_10 BLB1_10 BL2_10 BLB2_10 SLEEP_B sl_column
XSC11 SLIN1_11 SLIN2_11 SL1_11 SL2_11 VDDP VSS BL1_11 BLB1_11 BL2_11 BLB2_11 SLEEP_B sl_column
XSC12 SLIN1_12 SLIN2_12 SL1_12 SL2_12 VDDP VSS BL1_12 BLB1_12 BL2_12 BLB2_12 SLEEP_B sl_column
XSC13 SLIN1_13 SLIN2_13 SL1_13 SL2_13 VDDP VSS BL1_13 BLB1_13 BL2_13 BLB2_13 SLEEP_B sl_column
XSC14 SLIN1_14 SLIN2_14 SL1_14 SL2_14 VDDP VSS BL1_14 BLB1_14 BL2_14 BLB2_14 SLEEP_B sl_column
XSC15 SLIN1_15 SLIN2_15 SL1_15 SL2_15 VDDP VSS BL1_15 BLB1_15 BL2_15 BLB2_15 SLEEP_B sl_column

* driver supply decoupling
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

* sense control
XEN  MLEN  MLEN_B VDDM VSS RST SLEEP_B en_driver
XRST MLRST RST    VDDM VSS MLEN      rst_driver

.ends search_periphery

* -----------------------------------------------------------------------------
* Write side
* -----------------------------------------------------------------------------
* Every driver and the bit-line precharge sit on the gated VDDP. The search
* inputs cross the write drivers, and the array rails climb the word-line
* column.

.subckt write_periphery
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
+ SLIN2_14 SLIN2_15 SLEEP VDDA VSSA VDDN

* word lines
XWR0  WLIN_0 WL_0 SLEEP VDDP VSS VDDA VSSA VDDN wl_row
XWR1  WLIN_1 WL_1 SLEEP VDDP VSS VDDA VSSA VDDN wl_row
XWR2  WLIN_2 WL_2 SLEEP VDDP VSS VDDA VSSA VDDN wl_row
XWR3  WLIN_3 WL_3 SLEEP VDDP VSS VDDA VSSA VDDN wl_row
XWR4  WLIN_4 WL_4 SLEEP VDDP VSS VDDA VSSA VDDN wl_row
XWR5  WLIN_5 WL_5 SLEEP VDDP VSS VDDA VSSA VDDN wl_row
XWR6  WLIN_6 WL_6 SLEEP VDDP VSS VDDA VSSA VDDN wl_row
XWR7  WLIN_7 WL_7 SLEEP VDDP VSS VDDA VSSA VDDN wl_row
XWR8  WLIN_8 WL_8 SLEEP VDDP VSS VDDA VSSA VDDN wl_row
XWR9  WLIN_9 WL_9 SLEEP VDDP VSS VDDA VSSA VDDN wl_row
XWR10 WLIN_10 WL_10 SLEEP VDDP VSS VDDA VSSA VDDN wl_row
XWR11 WLIN_11 WL_11 SLEEP VDDP VSS VDDA VSSA VDDN wl_row
XWR12 WLIN_12 WL_12 SLEEP VDDP VSS VDDA VSSA VDDN wl_row
XWR13 WLIN_13 WL_13 SLEEP VDDP VSS VDDA VSSA VDDN wl_row
XWR14 WLIN_14 WL_14 SLEEP VDDP VSS VDDA VSSA VDDN wl_row
XWR15 WLIN_15 WL_15 SLEEP VDDP VSS VDDA VSSA VDDN wl_row

* bit lines
XWC0  WE DATA1_0 DATA2_0 BL1_0 BLB1_0 BL2_0 BLB2_0 VDDP VSS SLIN1_0 SLIN2_0 write_column
XWC1  WE DATA1_1 DATA2_1 BL1_1 BLB1_1 BL2_1 BLB2_1 VDDP VSS SLIN1_1 SLIN2_1 write_column
XWC2  WE DATA1_2 DATA2_2 BL1_2 BLB1_2 BL2_2 BLB2_2 VDDP VSS SLIN1_2 SLIN2_2 write_column
XWC3  WE DATA1_3 DATA2_3 BL1_3 BLB1_3 BL2_3 BLB2_3 VDDP VSS SLIN1_3 SLIN2_3 write_column
XWC4  WE DATA1_4 DATA2_4 BL1_4 BLB1_4 BL2_4 BLB2_4 VDDP VSS SLIN1_4 SLIN2_4 write_column
XWC5  WE DATA1_5 DATA2_5 BL1_5 BLB1_5 BL2_5 BLB2_5 VDDP VSS SLIN1_5 SLIN2_5 write_column
XWC6  WE DATA1_6 DATA2_6 BL1_6 BLB1_6 BL2_6 BLB2_6 VDDP VSS SLIN1_6 SLIN2_6 write_column
XWC7  WE DATA1_7 DATA2_7 BL1_7 BLB1_7 BL2_7 BLB2_7 VDDP VSS SLIN1_7 SLIN2_7 write_column
XWC8  WE DATA1_8 DATA2_8 BL1_8 BLB1_8 BL2_8 BLB2_8 VDDP VSS SLIN1_8 SLIN2_8 write_column
XWC9  WE DATA1_9 DATA2_9 BL1_9 BLB1_9 BL2_9 BLB2_9 VDDP VSS SLIN1_9 SLIN2_9 write_column
XWC10 WE DATA1_10 DATA2_10 BL1_10 BLB1_10 BL2_10 BLB2_10 VDDP VSS SLIN1_10 SLIN2_10 write_column
XWC11 WE DATA1_11 DATA2_11 BL1_11 BLB1_11 BL2_11 BLB2_11 VDDP VSS SLIN1_11 SLIN2_11 write_column
XWC12 WE DATA1_12 DATA2_12 BL1_12 BLB1_12 BL2_12 BLB2_12 VDDP VSS SLIN1_12 SLIN2_12 write_column
XWC13 WE DATA1_13 DATA2_13 BL1_13 BLB1_13 BL2_13 BLB2_13 VDDP VSS SLIN1_13 SLIN2_13 write_column
XWC14 WE DATA1_14 DATA2_14 BL1_14 BLB1_14 BL2_14 BLB2_14 VDDP VSS SLIN1_14 SLIN2_14 write_column
XWC15 WE DATA1_15 DATA2_15 BL1_15 BLB1_15 BL2_15 BLB2_15 VDDP VSS SLIN1_15 SLIN2_15 write_column

.ends write_periphery
