* =============================================================================
* load_word.spice  Search-line and control loads of one data word
* =============================================================================

.subckt load_word
+ SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11
+ SL1_12 SL1_13 SL1_14 SL1_15
+ SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7 SL2_8 SL2_9 SL2_10 SL2_11
+ SL2_12 SL2_13 SL2_14 SL2_15
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11
+ BL1_12 BL1_13 BL1_14 BL1_15
+ BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5 BLB1_6 BLB1_7 BLB1_8 BLB1_9
+ BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11
+ BL2_12 BL2_13 BL2_14 BL2_15
+ BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5 BLB2_6 BLB2_7 BLB2_8 BLB2_9
+ BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ MLEN_B MLOFF MLRST VDD VSS

* sense amplifier control gates
XMPE VDD MLEN_B VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XMPO VDD MLOFF  VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMNR VSS MLRST  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMNT VSS MLRST  VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* search-line gates, one compare SL device a line
XMSL1_0  VSS SL1_0  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL1_1  VSS SL1_1  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL1_2  VSS SL1_2  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL1_3  VSS SL1_3  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL1_4  VSS SL1_4  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL1_5  VSS SL1_5  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL1_6  VSS SL1_6  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL1_7  VSS SL1_7  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL1_8  VSS SL1_8  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL1_9  VSS SL1_9  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL1_10 VSS SL1_10 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL1_11 VSS SL1_11 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL1_12 VSS SL1_12 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL1_13 VSS SL1_13 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL1_14 VSS SL1_14 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL1_15 VSS SL1_15 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL2_0  VSS SL2_0  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL2_1  VSS SL2_1  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL2_2  VSS SL2_2  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL2_3  VSS SL2_3  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL2_4  VSS SL2_4  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL2_5  VSS SL2_5  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL2_6  VSS SL2_6  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL2_7  VSS SL2_7  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL2_8  VSS SL2_8  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL2_9  VSS SL2_9  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL2_10 VSS SL2_10 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL2_11 VSS SL2_11 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL2_12 VSS SL2_12 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL2_13 VSS SL2_13 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL2_14 VSS SL2_14 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMSL2_15 VSS SL2_15 VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* bit lines, one access drain a line
* 0.28 fF is the drain of a 0.3/0.13 access nMOS with WL low, junction and
* gate overlap, averaged over a 0 to 1.2 V swing in a tt transient.
XCBL1_0  BL1_0  VSS cparasitic c=0.28f
XCBL1_1  BL1_1  VSS cparasitic c=0.28f
XCBL1_2  BL1_2  VSS cparasitic c=0.28f
XCBL1_3  BL1_3  VSS cparasitic c=0.28f
XCBL1_4  BL1_4  VSS cparasitic c=0.28f
XCBL1_5  BL1_5  VSS cparasitic c=0.28f
XCBL1_6  BL1_6  VSS cparasitic c=0.28f
XCBL1_7  BL1_7  VSS cparasitic c=0.28f
XCBL1_8  BL1_8  VSS cparasitic c=0.28f
XCBL1_9  BL1_9  VSS cparasitic c=0.28f
XCBL1_10 BL1_10 VSS cparasitic c=0.28f
XCBL1_11 BL1_11 VSS cparasitic c=0.28f
XCBL1_12 BL1_12 VSS cparasitic c=0.28f
XCBL1_13 BL1_13 VSS cparasitic c=0.28f
XCBL1_14 BL1_14 VSS cparasitic c=0.28f
XCBL1_15 BL1_15 VSS cparasitic c=0.28f
XCBLB1_0  BLB1_0  VSS cparasitic c=0.28f
XCBLB1_1  BLB1_1  VSS cparasitic c=0.28f
XCBLB1_2  BLB1_2  VSS cparasitic c=0.28f
XCBLB1_3  BLB1_3  VSS cparasitic c=0.28f
XCBLB1_4  BLB1_4  VSS cparasitic c=0.28f
XCBLB1_5  BLB1_5  VSS cparasitic c=0.28f
XCBLB1_6  BLB1_6  VSS cparasitic c=0.28f
XCBLB1_7  BLB1_7  VSS cparasitic c=0.28f
XCBLB1_8  BLB1_8  VSS cparasitic c=0.28f
XCBLB1_9  BLB1_9  VSS cparasitic c=0.28f
XCBLB1_10 BLB1_10 VSS cparasitic c=0.28f
XCBLB1_11 BLB1_11 VSS cparasitic c=0.28f
XCBLB1_12 BLB1_12 VSS cparasitic c=0.28f
XCBLB1_13 BLB1_13 VSS cparasitic c=0.28f
XCBLB1_14 BLB1_14 VSS cparasitic c=0.28f
XCBLB1_15 BLB1_15 VSS cparasitic c=0.28f
XCBL2_0  BL2_0  VSS cparasitic c=0.28f
XCBL2_1  BL2_1  VSS cparasitic c=0.28f
XCBL2_2  BL2_2  VSS cparasitic c=0.28f
XCBL2_3  BL2_3  VSS cparasitic c=0.28f
XCBL2_4  BL2_4  VSS cparasitic c=0.28f
XCBL2_5  BL2_5  VSS cparasitic c=0.28f
XCBL2_6  BL2_6  VSS cparasitic c=0.28f
XCBL2_7  BL2_7  VSS cparasitic c=0.28f
XCBL2_8  BL2_8  VSS cparasitic c=0.28f
XCBL2_9  BL2_9  VSS cparasitic c=0.28f
XCBL2_10 BL2_10 VSS cparasitic c=0.28f
XCBL2_11 BL2_11 VSS cparasitic c=0.28f
XCBL2_12 BL2_12 VSS cparasitic c=0.28f
XCBL2_13 BL2_13 VSS cparasitic c=0.28f
XCBL2_14 BL2_14 VSS cparasitic c=0.28f
XCBL2_15 BL2_15 VSS cparasitic c=0.28f
XCBLB2_0  BLB2_0  VSS cparasitic c=0.28f
XCBLB2_1  BLB2_1  VSS cparasitic c=0.28f
XCBLB2_2  BLB2_2  VSS cparasitic c=0.28f
XCBLB2_3  BLB2_3  VSS cparasitic c=0.28f
XCBLB2_4  BLB2_4  VSS cparasitic c=0.28f
XCBLB2_5  BLB2_5  VSS cparasitic c=0.28f
XCBLB2_6  BLB2_6  VSS cparasitic c=0.28f
XCBLB2_7  BLB2_7  VSS cparasitic c=0.28f
XCBLB2_8  BLB2_8  VSS cparasitic c=0.28f
XCBLB2_9  BLB2_9  VSS cparasitic c=0.28f
XCBLB2_10 BLB2_10 VSS cparasitic c=0.28f
XCBLB2_11 BLB2_11 VSS cparasitic c=0.28f
XCBLB2_12 BLB2_12 VSS cparasitic c=0.28f
XCBLB2_13 BLB2_13 VSS cparasitic c=0.28f
XCBLB2_14 BLB2_14 VSS cparasitic c=0.28f
XCBLB2_15 BLB2_15 VSS cparasitic c=0.28f

.ends load_word
