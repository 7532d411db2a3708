* =============================================================================
* load_word.spice  Line loads of rows a bench does not hold
* =============================================================================

* wire share of one row
.param pair_sl=2.5f pair_bl=2.5f band_sl=1.5f band_bl=0.8f
.param amp_mlen_b=3.0f amp_mlrst=3.0f amp_mloff=3.0f amp_sleep_b=2.0f

* -----------------------------------------------------------------------------
* Word rows
* -----------------------------------------------------------------------------
* Gates of one word row's compare stacks and sense amplifier control, and
* the row's share of every line that crosses it, times the words stood in
* for. One device of words times the width carries the gate load of as many,
* within 0.5% at tt.

.subckt load_word
+ MLEN_B MLOFF MLRST SLEEP_B VDD VSS SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5
+ SL1_6 SL1_7 SL1_8 SL1_9 SL1_10 SL1_11 SL1_12 SL1_13 SL1_14 SL1_15 SL2_0
+ SL2_1 SL2_2 SL2_3 SL2_4 SL2_5 SL2_6 SL2_7 SL2_8 SL2_9 SL2_10 SL2_11 SL2_12
+ SL2_13 SL2_14 SL2_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8
+ BL1_9 BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3
+ BLB1_4 BLB1_5 BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13
+ BLB1_14 BLB1_15 BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9
+ BL2_10 BL2_11 BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3
+ BLB2_4 BLB2_5 BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13
+ BLB2_14 BLB2_15 words=1

* sense amplifier control gates
XMPE VDD MLEN_B VDD VDD sg13_lv_pmos w={2.0u*words} l=0.13u
XMPO VDD MLOFF  VDD VDD sg13_lv_pmos w={1.5u*words} l=0.13u
XMNR VSS MLRST  VSS VSS sg13_lv_nmos w={0.5u*words} l=0.13u
XMNT VSS MLRST  VSS VSS sg13_lv_nmos w={0.3u*words} l=0.13u

* search-line gates, one compare SL device a line
XMSL1_0  VSS SL1_0   VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL1_1  VSS SL1_1   VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL1_2  VSS SL1_2   VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL1_3  VSS SL1_3   VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL1_4  VSS SL1_4   VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL1_5  VSS SL1_5   VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL1_6  VSS SL1_6   VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL1_7  VSS SL1_7   VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL1_8  VSS SL1_8   VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL1_9  VSS SL1_9   VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL1_10 VSS SL1_10  VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL1_11 VSS SL1_11  VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL1_12 VSS SL1_12  VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL1_13 VSS SL1_13  VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL1_14 VSS SL1_14  VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL1_15 VSS SL1_15  VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL2_0  VSS SL2_0   VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL2_1  VSS SL2_1   VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL2_2  VSS SL2_2   VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL2_3  VSS SL2_3   VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL2_4  VSS SL2_4   VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL2_5  VSS SL2_5   VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL2_6  VSS SL2_6   VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL2_7  VSS SL2_7   VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL2_8  VSS SL2_8   VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL2_9  VSS SL2_9   VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL2_10 VSS SL2_10  VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL2_11 VSS SL2_11  VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL2_12 VSS SL2_12  VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL2_13 VSS SL2_13  VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL2_14 VSS SL2_14  VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u
XMSL2_15 VSS SL2_15  VSS VSS sg13_lv_nmos w={0.4u*words} l=0.13u

* control lines
XCMLEN_B  MLEN_B   VSS cparasitic c={amp_mlen_b*words}
XCMLOFF   MLOFF    VSS cparasitic c={amp_mloff*words}
XCMLRST   MLRST    VSS cparasitic c={amp_mlrst*words}
XCSLEEP_B SLEEP_B  VSS cparasitic c={amp_sleep_b*words}

* search lines
XCSL1_0   SL1_0    VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL1_1   SL1_1    VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL1_2   SL1_2    VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL1_3   SL1_3    VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL1_4   SL1_4    VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL1_5   SL1_5    VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL1_6   SL1_6    VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL1_7   SL1_7    VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL1_8   SL1_8    VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL1_9   SL1_9    VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL1_10  SL1_10   VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL1_11  SL1_11   VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL1_12  SL1_12   VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL1_13  SL1_13   VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL1_14  SL1_14   VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL1_15  SL1_15   VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL2_0   SL2_0    VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL2_1   SL2_1    VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL2_2   SL2_2    VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL2_3   SL2_3    VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL2_4   SL2_4    VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL2_5   SL2_5    VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL2_6   SL2_6    VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL2_7   SL2_7    VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL2_8   SL2_8    VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL2_9   SL2_9    VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL2_10  SL2_10   VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL2_11  SL2_11   VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL2_12  SL2_12   VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL2_13  SL2_13   VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL2_14  SL2_14   VSS cparasitic c={(pair_sl+band_sl)*words}
XCSL2_15  SL2_15   VSS cparasitic c={(pair_sl+band_sl)*words}

* bit lines, wire and one access drain a line
* 0.28 fF is the drain of a 0.3/0.13 access nMOS with WL low, junction and
* gate overlap, averaged over a 0 to 1.2 V swing in a tt transient.
XCBL1_0   BL1_0    VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL1_1   BL1_1    VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL1_2   BL1_2    VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL1_3   BL1_3    VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL1_4   BL1_4    VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL1_5   BL1_5    VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL1_6   BL1_6    VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL1_7   BL1_7    VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL1_8   BL1_8    VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL1_9   BL1_9    VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL1_10  BL1_10   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL1_11  BL1_11   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL1_12  BL1_12   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL1_13  BL1_13   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL1_14  BL1_14   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL1_15  BL1_15   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB1_0  BLB1_0   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB1_1  BLB1_1   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB1_2  BLB1_2   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB1_3  BLB1_3   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB1_4  BLB1_4   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB1_5  BLB1_5   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB1_6  BLB1_6   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB1_7  BLB1_7   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB1_8  BLB1_8   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB1_9  BLB1_9   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB1_10 BLB1_10  VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB1_11 BLB1_11  VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB1_12 BLB1_12  VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB1_13 BLB1_13  VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB1_14 BLB1_14  VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB1_15 BLB1_15  VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL2_0   BL2_0    VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL2_1   BL2_1    VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL2_2   BL2_2    VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL2_3   BL2_3    VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL2_4   BL2_4    VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL2_5   BL2_5    VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL2_6   BL2_6    VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL2_7   BL2_7    VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL2_8   BL2_8    VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL2_9   BL2_9    VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL2_10  BL2_10   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL2_11  BL2_11   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL2_12  BL2_12   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL2_13  BL2_13   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL2_14  BL2_14   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBL2_15  BL2_15   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB2_0  BLB2_0   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB2_1  BLB2_1   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB2_2  BLB2_2   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB2_3  BLB2_3   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB2_4  BLB2_4   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB2_5  BLB2_5   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB2_6  BLB2_6   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB2_7  BLB2_7   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB2_8  BLB2_8   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB2_9  BLB2_9   VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB2_10 BLB2_10  VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB2_11 BLB2_11  VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB2_12 BLB2_12  VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB2_13 BLB2_13  VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB2_14 BLB2_14  VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}
XCBLB2_15 BLB2_15  VSS cparasitic c={(pair_bl+band_bl+0.28f)*words}

.ends load_word

* -----------------------------------------------------------------------------
* Cell pairs alone
* -----------------------------------------------------------------------------
* The cell pairs' share of the search and bit lines, for a word row whose
* compare band a bench holds without its cells.

.subckt load_pairs
+ VSS SL1_0 SL1_1 SL1_2 SL1_3 SL1_4 SL1_5 SL1_6 SL1_7 SL1_8 SL1_9 SL1_10
+ SL1_11 SL1_12 SL1_13 SL1_14 SL1_15 SL2_0 SL2_1 SL2_2 SL2_3 SL2_4 SL2_5
+ SL2_6 SL2_7 SL2_8 SL2_9 SL2_10 SL2_11 SL2_12 SL2_13 SL2_14 SL2_15 BL1_0
+ BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11 BL1_12
+ BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5 BLB1_6
+ BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15 BL2_0
+ BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11 BL2_12
+ BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5 BLB2_6
+ BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15 rows=1

XCSL1_0   SL1_0    VSS cparasitic c={pair_sl*rows}
XCSL1_1   SL1_1    VSS cparasitic c={pair_sl*rows}
XCSL1_2   SL1_2    VSS cparasitic c={pair_sl*rows}
XCSL1_3   SL1_3    VSS cparasitic c={pair_sl*rows}
XCSL1_4   SL1_4    VSS cparasitic c={pair_sl*rows}
XCSL1_5   SL1_5    VSS cparasitic c={pair_sl*rows}
XCSL1_6   SL1_6    VSS cparasitic c={pair_sl*rows}
XCSL1_7   SL1_7    VSS cparasitic c={pair_sl*rows}
XCSL1_8   SL1_8    VSS cparasitic c={pair_sl*rows}
XCSL1_9   SL1_9    VSS cparasitic c={pair_sl*rows}
XCSL1_10  SL1_10   VSS cparasitic c={pair_sl*rows}
XCSL1_11  SL1_11   VSS cparasitic c={pair_sl*rows}
XCSL1_12  SL1_12   VSS cparasitic c={pair_sl*rows}
XCSL1_13  SL1_13   VSS cparasitic c={pair_sl*rows}
XCSL1_14  SL1_14   VSS cparasitic c={pair_sl*rows}
XCSL1_15  SL1_15   VSS cparasitic c={pair_sl*rows}
XCSL2_0   SL2_0    VSS cparasitic c={pair_sl*rows}
XCSL2_1   SL2_1    VSS cparasitic c={pair_sl*rows}
XCSL2_2   SL2_2    VSS cparasitic c={pair_sl*rows}
XCSL2_3   SL2_3    VSS cparasitic c={pair_sl*rows}
XCSL2_4   SL2_4    VSS cparasitic c={pair_sl*rows}
XCSL2_5   SL2_5    VSS cparasitic c={pair_sl*rows}
XCSL2_6   SL2_6    VSS cparasitic c={pair_sl*rows}
XCSL2_7   SL2_7    VSS cparasitic c={pair_sl*rows}
XCSL2_8   SL2_8    VSS cparasitic c={pair_sl*rows}
XCSL2_9   SL2_9    VSS cparasitic c={pair_sl*rows}
XCSL2_10  SL2_10   VSS cparasitic c={pair_sl*rows}
XCSL2_11  SL2_11   VSS cparasitic c={pair_sl*rows}
XCSL2_12  SL2_12   VSS cparasitic c={pair_sl*rows}
XCSL2_13  SL2_13   VSS cparasitic c={pair_sl*rows}
XCSL2_14  SL2_14   VSS cparasitic c={pair_sl*rows}
XCSL2_15  SL2_15   VSS cparasitic c={pair_sl*rows}
XCBL1_0   BL1_0    VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL1_1   BL1_1    VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL1_2   BL1_2    VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL1_3   BL1_3    VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL1_4   BL1_4    VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL1_5   BL1_5    VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL1_6   BL1_6    VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL1_7   BL1_7    VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL1_8   BL1_8    VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL1_9   BL1_9    VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL1_10  BL1_10   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL1_11  BL1_11   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL1_12  BL1_12   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL1_13  BL1_13   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL1_14  BL1_14   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL1_15  BL1_15   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB1_0  BLB1_0   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB1_1  BLB1_1   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB1_2  BLB1_2   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB1_3  BLB1_3   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB1_4  BLB1_4   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB1_5  BLB1_5   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB1_6  BLB1_6   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB1_7  BLB1_7   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB1_8  BLB1_8   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB1_9  BLB1_9   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB1_10 BLB1_10  VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB1_11 BLB1_11  VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB1_12 BLB1_12  VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB1_13 BLB1_13  VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB1_14 BLB1_14  VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB1_15 BLB1_15  VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL2_0   BL2_0    VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL2_1   BL2_1    VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL2_2   BL2_2    VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL2_3   BL2_3    VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL2_4   BL2_4    VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL2_5   BL2_5    VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL2_6   BL2_6    VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL2_7   BL2_7    VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL2_8   BL2_8    VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL2_9   BL2_9    VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL2_10  BL2_10   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL2_11  BL2_11   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL2_12  BL2_12   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL2_13  BL2_13   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL2_14  BL2_14   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBL2_15  BL2_15   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB2_0  BLB2_0   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB2_1  BLB2_1   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB2_2  BLB2_2   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB2_3  BLB2_3   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB2_4  BLB2_4   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB2_5  BLB2_5   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB2_6  BLB2_6   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB2_7  BLB2_7   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB2_8  BLB2_8   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB2_9  BLB2_9   VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB2_10 BLB2_10  VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB2_11 BLB2_11  VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB2_12 BLB2_12  VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB2_13 BLB2_13  VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB2_14 BLB2_14  VSS cparasitic c={(pair_bl+0.28f)*rows}
XCBLB2_15 BLB2_15  VSS cparasitic c={(pair_bl+0.28f)*rows}

.ends load_pairs
