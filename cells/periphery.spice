* =============================================================================
* periphery.spice  Search, enable, reset, word-line and write drivers
* =============================================================================
* The search and write halves are separate subcircuits, so that the sense
* benches, which never write, do not carry 512 idle write devices. tcam16x16
* and every bench take their drivers and line wires from here.

.include sl_driver.spice
.include en_driver.spice
.include rst_driver.spice
.include wl_driver.spice
.include write_driver.spice

* -----------------------------------------------------------------------------
* Search side
* -----------------------------------------------------------------------------
* MLOFF is driven by the dummy and only gets its wire here. The search-line
* drivers sit on the gated VDDP, the enable and reset drivers on VDDM, which
* is never gated, so that MLEN_B and MLRST hold every feed off in sleep.

.subckt search_periphery
+ SLIN1_0 SLIN1_1 SLIN1_2 SLIN1_3 SLIN1_4 SLIN1_5 SLIN1_6 SLIN1_7 SLIN1_8
+ SLIN1_9 SLIN1_10 SLIN1_11 SLIN1_12 SLIN1_13 SLIN1_14 SLIN1_15 SLIN2_0
+ SLIN2_1 SLIN2_2 SLIN2_3 SLIN2_4 SLIN2_5 SLIN2_6 SLIN2_7 SLIN2_8 SLIN2_9
+ SLIN2_10 SLIN2_11 SLIN2_12 SLIN2_13 SLIN2_14 SLIN2_15 MLEN MLRST SL1_0
+ SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11 SL1_12
+ SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7 SL2_8
+ SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 MLEN_B RST MLOFF VDDP VDDM
+ VSS

* search lines
XSD1_0    SLIN1_0   SL1_0   VDDP VSS sl_driver
XSD1_1    SLIN1_1   SL1_1   VDDP VSS sl_driver
XSD1_2    SLIN1_2   SL1_2   VDDP VSS sl_driver
XSD1_3    SLIN1_3   SL1_3   VDDP VSS sl_driver
XSD1_4    SLIN1_4   SL1_4   VDDP VSS sl_driver
XSD1_5    SLIN1_5   SL1_5   VDDP VSS sl_driver
XSD1_6    SLIN1_6   SL1_6   VDDP VSS sl_driver
XSD1_7    SLIN1_7   SL1_7   VDDP VSS sl_driver
XSD1_8    SLIN1_8   SL1_8   VDDP VSS sl_driver
XSD1_9    SLIN1_9   SL1_9   VDDP VSS sl_driver
XSD1_10   SLIN1_10  SL1_10  VDDP VSS sl_driver
XSD1_11   SLIN1_11  SL1_11  VDDP VSS sl_driver
XSD1_12   SLIN1_12  SL1_12  VDDP VSS sl_driver
XSD1_13   SLIN1_13  SL1_13  VDDP VSS sl_driver
XSD1_14   SLIN1_14  SL1_14  VDDP VSS sl_driver
XSD1_15   SLIN1_15  SL1_15  VDDP VSS sl_driver
XSD2_0    SLIN2_0   SL2_0   VDDP VSS sl_driver
XSD2_1    SLIN2_1   SL2_1   VDDP VSS sl_driver
XSD2_2    SLIN2_2   SL2_2   VDDP VSS sl_driver
XSD2_3    SLIN2_3   SL2_3   VDDP VSS sl_driver
XSD2_4    SLIN2_4   SL2_4   VDDP VSS sl_driver
XSD2_5    SLIN2_5   SL2_5   VDDP VSS sl_driver
XSD2_6    SLIN2_6   SL2_6   VDDP VSS sl_driver
XSD2_7    SLIN2_7   SL2_7   VDDP VSS sl_driver
XSD2_8    SLIN2_8   SL2_8   VDDP VSS sl_driver
XSD2_9    SLIN2_9   SL2_9   VDDP VSS sl_driver
XSD2_10   SLIN2_10  SL2_10  VDDP VSS sl_driver
XSD2_11   SLIN2_11  SL2_11  VDDP VSS sl_driver
XSD2_12   SLIN2_12  SL2_12  VDDP VSS sl_driver
XSD2_13   SLIN2_13  SL2_13  VDDP VSS sl_driver
XSD2_14   SLIN2_14  SL2_14  VDDP VSS sl_driver
XSD2_15   SLIN2_15  SL2_15  VDDP VSS sl_driver

* sense control
XEN  MLEN  MLEN_B VDDM VSS en_driver
XRST MLRST RST    VDDM VSS rst_driver

* wires
XCMLEN_B MLEN_B VSS cparasitic c=14f
XCRST    RST    VSS cparasitic c=14f
XCMLOFF  MLOFF  VSS cparasitic c=14f
XCSL1_0   SL1_0   VSS cparasitic c=14f
XCSL1_1   SL1_1   VSS cparasitic c=14f
XCSL1_2   SL1_2   VSS cparasitic c=14f
XCSL1_3   SL1_3   VSS cparasitic c=14f
XCSL1_4   SL1_4   VSS cparasitic c=14f
XCSL1_5   SL1_5   VSS cparasitic c=14f
XCSL1_6   SL1_6   VSS cparasitic c=14f
XCSL1_7   SL1_7   VSS cparasitic c=14f
XCSL1_8   SL1_8   VSS cparasitic c=14f
XCSL1_9   SL1_9   VSS cparasitic c=14f
XCSL1_10  SL1_10  VSS cparasitic c=14f
XCSL1_11  SL1_11  VSS cparasitic c=14f
XCSL1_12  SL1_12  VSS cparasitic c=14f
XCSL1_13  SL1_13  VSS cparasitic c=14f
XCSL1_14  SL1_14  VSS cparasitic c=14f
XCSL1_15  SL1_15  VSS cparasitic c=14f
XCSL2_0   SL2_0   VSS cparasitic c=14f
XCSL2_1   SL2_1   VSS cparasitic c=14f
XCSL2_2   SL2_2   VSS cparasitic c=14f
XCSL2_3   SL2_3   VSS cparasitic c=14f
XCSL2_4   SL2_4   VSS cparasitic c=14f
XCSL2_5   SL2_5   VSS cparasitic c=14f
XCSL2_6   SL2_6   VSS cparasitic c=14f
XCSL2_7   SL2_7   VSS cparasitic c=14f
XCSL2_8   SL2_8   VSS cparasitic c=14f
XCSL2_9   SL2_9   VSS cparasitic c=14f
XCSL2_10  SL2_10  VSS cparasitic c=14f
XCSL2_11  SL2_11  VSS cparasitic c=14f
XCSL2_12  SL2_12  VSS cparasitic c=14f
XCSL2_13  SL2_13  VSS cparasitic c=14f
XCSL2_14  SL2_14  VSS cparasitic c=14f
XCSL2_15  SL2_15  VSS cparasitic c=14f

.ends search_periphery

* -----------------------------------------------------------------------------
* Write side
* -----------------------------------------------------------------------------
* The WL wire belongs to each word row. Every driver and the bit-line
* precharge sit on the gated VDDP.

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
+ BLB2_12 BLB2_13 BLB2_14 BLB2_15 VDDP VSS

* word lines
XWL0   WLIN_0   WL_0   VDDP VSS wl_driver
XWL1   WLIN_1   WL_1   VDDP VSS wl_driver
XWL2   WLIN_2   WL_2   VDDP VSS wl_driver
XWL3   WLIN_3   WL_3   VDDP VSS wl_driver
XWL4   WLIN_4   WL_4   VDDP VSS wl_driver
XWL5   WLIN_5   WL_5   VDDP VSS wl_driver
XWL6   WLIN_6   WL_6   VDDP VSS wl_driver
XWL7   WLIN_7   WL_7   VDDP VSS wl_driver
XWL8   WLIN_8   WL_8   VDDP VSS wl_driver
XWL9   WLIN_9   WL_9   VDDP VSS wl_driver
XWL10  WLIN_10  WL_10  VDDP VSS wl_driver
XWL11  WLIN_11  WL_11  VDDP VSS wl_driver
XWL12  WLIN_12  WL_12  VDDP VSS wl_driver
XWL13  WLIN_13  WL_13  VDDP VSS wl_driver
XWL14  WLIN_14  WL_14  VDDP VSS wl_driver
XWL15  WLIN_15  WL_15  VDDP VSS wl_driver

* bit lines
XWD1_0   WE DATA1_0  BL1_0   BLB1_0   VDDP VSS write_driver
XWD1_1   WE DATA1_1  BL1_1   BLB1_1   VDDP VSS write_driver
XWD1_2   WE DATA1_2  BL1_2   BLB1_2   VDDP VSS write_driver
XWD1_3   WE DATA1_3  BL1_3   BLB1_3   VDDP VSS write_driver
XWD1_4   WE DATA1_4  BL1_4   BLB1_4   VDDP VSS write_driver
XWD1_5   WE DATA1_5  BL1_5   BLB1_5   VDDP VSS write_driver
XWD1_6   WE DATA1_6  BL1_6   BLB1_6   VDDP VSS write_driver
XWD1_7   WE DATA1_7  BL1_7   BLB1_7   VDDP VSS write_driver
XWD1_8   WE DATA1_8  BL1_8   BLB1_8   VDDP VSS write_driver
XWD1_9   WE DATA1_9  BL1_9   BLB1_9   VDDP VSS write_driver
XWD1_10  WE DATA1_10 BL1_10  BLB1_10  VDDP VSS write_driver
XWD1_11  WE DATA1_11 BL1_11  BLB1_11  VDDP VSS write_driver
XWD1_12  WE DATA1_12 BL1_12  BLB1_12  VDDP VSS write_driver
XWD1_13  WE DATA1_13 BL1_13  BLB1_13  VDDP VSS write_driver
XWD1_14  WE DATA1_14 BL1_14  BLB1_14  VDDP VSS write_driver
XWD1_15  WE DATA1_15 BL1_15  BLB1_15  VDDP VSS write_driver
XWD2_0   WE DATA2_0  BL2_0   BLB2_0   VDDP VSS write_driver
XWD2_1   WE DATA2_1  BL2_1   BLB2_1   VDDP VSS write_driver
XWD2_2   WE DATA2_2  BL2_2   BLB2_2   VDDP VSS write_driver
XWD2_3   WE DATA2_3  BL2_3   BLB2_3   VDDP VSS write_driver
XWD2_4   WE DATA2_4  BL2_4   BLB2_4   VDDP VSS write_driver
XWD2_5   WE DATA2_5  BL2_5   BLB2_5   VDDP VSS write_driver
XWD2_6   WE DATA2_6  BL2_6   BLB2_6   VDDP VSS write_driver
XWD2_7   WE DATA2_7  BL2_7   BLB2_7   VDDP VSS write_driver
XWD2_8   WE DATA2_8  BL2_8   BLB2_8   VDDP VSS write_driver
XWD2_9   WE DATA2_9  BL2_9   BLB2_9   VDDP VSS write_driver
XWD2_10  WE DATA2_10 BL2_10  BLB2_10  VDDP VSS write_driver
XWD2_11  WE DATA2_11 BL2_11  BLB2_11  VDDP VSS write_driver
XWD2_12  WE DATA2_12 BL2_12  BLB2_12  VDDP VSS write_driver
XWD2_13  WE DATA2_13 BL2_13  BLB2_13  VDDP VSS write_driver
XWD2_14  WE DATA2_14 BL2_14  BLB2_14  VDDP VSS write_driver
XWD2_15  WE DATA2_15 BL2_15  BLB2_15  VDDP VSS write_driver

* wires
XCBL1_0    BL1_0    VSS cparasitic c=13f
XCBLB1_0   BLB1_0   VSS cparasitic c=13f
XCBL1_1    BL1_1    VSS cparasitic c=13f
XCBLB1_1   BLB1_1   VSS cparasitic c=13f
XCBL1_2    BL1_2    VSS cparasitic c=13f
XCBLB1_2   BLB1_2   VSS cparasitic c=13f
XCBL1_3    BL1_3    VSS cparasitic c=13f
XCBLB1_3   BLB1_3   VSS cparasitic c=13f
XCBL1_4    BL1_4    VSS cparasitic c=13f
XCBLB1_4   BLB1_4   VSS cparasitic c=13f
XCBL1_5    BL1_5    VSS cparasitic c=13f
XCBLB1_5   BLB1_5   VSS cparasitic c=13f
XCBL1_6    BL1_6    VSS cparasitic c=13f
XCBLB1_6   BLB1_6   VSS cparasitic c=13f
XCBL1_7    BL1_7    VSS cparasitic c=13f
XCBLB1_7   BLB1_7   VSS cparasitic c=13f
XCBL1_8    BL1_8    VSS cparasitic c=13f
XCBLB1_8   BLB1_8   VSS cparasitic c=13f
XCBL1_9    BL1_9    VSS cparasitic c=13f
XCBLB1_9   BLB1_9   VSS cparasitic c=13f
XCBL1_10   BL1_10   VSS cparasitic c=13f
XCBLB1_10  BLB1_10  VSS cparasitic c=13f
XCBL1_11   BL1_11   VSS cparasitic c=13f
XCBLB1_11  BLB1_11  VSS cparasitic c=13f
XCBL1_12   BL1_12   VSS cparasitic c=13f
XCBLB1_12  BLB1_12  VSS cparasitic c=13f
XCBL1_13   BL1_13   VSS cparasitic c=13f
XCBLB1_13  BLB1_13  VSS cparasitic c=13f
XCBL1_14   BL1_14   VSS cparasitic c=13f
XCBLB1_14  BLB1_14  VSS cparasitic c=13f
XCBL1_15   BL1_15   VSS cparasitic c=13f
XCBLB1_15  BLB1_15  VSS cparasitic c=13f
XCBL2_0    BL2_0    VSS cparasitic c=13f
XCBLB2_0   BLB2_0   VSS cparasitic c=13f
XCBL2_1    BL2_1    VSS cparasitic c=13f
XCBLB2_1   BLB2_1   VSS cparasitic c=13f
XCBL2_2    BL2_2    VSS cparasitic c=13f
XCBLB2_2   BLB2_2   VSS cparasitic c=13f
XCBL2_3    BL2_3    VSS cparasitic c=13f
XCBLB2_3   BLB2_3   VSS cparasitic c=13f
XCBL2_4    BL2_4    VSS cparasitic c=13f
XCBLB2_4   BLB2_4   VSS cparasitic c=13f
XCBL2_5    BL2_5    VSS cparasitic c=13f
XCBLB2_5   BLB2_5   VSS cparasitic c=13f
XCBL2_6    BL2_6    VSS cparasitic c=13f
XCBLB2_6   BLB2_6   VSS cparasitic c=13f
XCBL2_7    BL2_7    VSS cparasitic c=13f
XCBLB2_7   BLB2_7   VSS cparasitic c=13f
XCBL2_8    BL2_8    VSS cparasitic c=13f
XCBLB2_8   BLB2_8   VSS cparasitic c=13f
XCBL2_9    BL2_9    VSS cparasitic c=13f
XCBLB2_9   BLB2_9   VSS cparasitic c=13f
XCBL2_10   BL2_10   VSS cparasitic c=13f
XCBLB2_10  BLB2_10  VSS cparasitic c=13f
XCBL2_11   BL2_11   VSS cparasitic c=13f
XCBLB2_11  BLB2_11  VSS cparasitic c=13f
XCBL2_12   BL2_12   VSS cparasitic c=13f
XCBLB2_12  BLB2_12  VSS cparasitic c=13f
XCBL2_13   BL2_13   VSS cparasitic c=13f
XCBLB2_13  BLB2_13  VSS cparasitic c=13f
XCBL2_14   BL2_14   VSS cparasitic c=13f
XCBLB2_14  BLB2_14  VSS cparasitic c=13f
XCBL2_15   BL2_15   VSS cparasitic c=13f
XCBLB2_15  BLB2_15  VSS cparasitic c=13f

.ends write_periphery
