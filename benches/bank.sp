Wramsa bank, four segments with one disabled, matched and one-digit-miss word

* =============================================================================
* bank.sp  Bank search time, disabled segment and segment energy
* =============================================================================

.include sg13g2_stdcell.spice
.include $ROOT/benches/bank.inc

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------
* 400 MHz controller, four edges a search, e0 at 0 ns. Segments 0 to 2 are
* enabled and segment 3 is not. XMISS is word 10 (segment 0), XMATCH word 37
* (segment 2), and every other word is a load word. XMATCH stores digit i as
* i mod 2 and XMISS differs in digit 0. Before e1 the key is the complement
* of XMATCH's entry, so that every global search line moves at e1.

.param tedge = 50p
.param te1   = 2.5n
.param te2   = 5.0n
.param te0   = 10.0n

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Each segment has its own supply for its energy. The controller's buffers
* and the MLSO flip-flops run from VDDA.

VDD   vdda  0 {vdd}
VSS   vss   0 0
VSEG0 vseg0 0 {vdd}
VSEG1 vseg1 0 {vdd}
VSEG2 vseg2 0 {vdd}
VSEG3 vseg3 0 {vdd}

* -----------------------------------------------------------------------------
* Controller outputs
* -----------------------------------------------------------------------------

VMLEN  mlen_s  0 pwl(0 0 {te2} 0 {te2+tedge} {vdd} {te0} {vdd} {te0+tedge} 0)
VMLRST mlrst_s 0 pwl(0 {vdd} {te2} {vdd} {te2+tedge} 0)
VRISE  rise_s  0 pwl(0 0 {te1} 0 {te1+tedge} {vdd})
VFALL  fall_s  0 pwl(0 {vdd} {te1} {vdd} {te1+tedge} 0)

XBEN  mlen  mlen_s  vdda vss sg13g2_buf_1
XBRST mlrst mlrst_s vdda vss sg13g2_buf_1
XBSLP sleep_in vss vdda vss sg13g2_buf_1
XSLEEP sleep_in sleep_gate sleep_b vdda vss sleep_buffer

* segment enables
XBSEG0 segen_0 vdda vdda vss sg13g2_buf_1
XBSEG1 segen_1 vdda vdda vss sg13g2_buf_1
XBSEG2 segen_2 vdda vdda vss sg13g2_buf_1
XBSEG3 segen_3 vss  vdda vss sg13g2_buf_1

* key, SL1 high in even digits and SL2 in odd digits after e1
XBS1_0  slin1_0   rise_s vdda vss sg13g2_buf_1
XBS2_0  slin2_0   fall_s vdda vss sg13g2_buf_1
XBS1_1  slin1_1   fall_s vdda vss sg13g2_buf_1
XBS2_1  slin2_1   rise_s vdda vss sg13g2_buf_1
XBS1_2  slin1_2   rise_s vdda vss sg13g2_buf_1
XBS2_2  slin2_2   fall_s vdda vss sg13g2_buf_1
XBS1_3  slin1_3   fall_s vdda vss sg13g2_buf_1
XBS2_3  slin2_3   rise_s vdda vss sg13g2_buf_1
XBS1_4  slin1_4   rise_s vdda vss sg13g2_buf_1
XBS2_4  slin2_4   fall_s vdda vss sg13g2_buf_1
XBS1_5  slin1_5   fall_s vdda vss sg13g2_buf_1
XBS2_5  slin2_5   rise_s vdda vss sg13g2_buf_1
XBS1_6  slin1_6   rise_s vdda vss sg13g2_buf_1
XBS2_6  slin2_6   fall_s vdda vss sg13g2_buf_1
XBS1_7  slin1_7   fall_s vdda vss sg13g2_buf_1
XBS2_7  slin2_7   rise_s vdda vss sg13g2_buf_1
XBS1_8  slin1_8   rise_s vdda vss sg13g2_buf_1
XBS2_8  slin2_8   fall_s vdda vss sg13g2_buf_1
XBS1_9  slin1_9   fall_s vdda vss sg13g2_buf_1
XBS2_9  slin2_9   rise_s vdda vss sg13g2_buf_1
XBS1_10 slin1_10  rise_s vdda vss sg13g2_buf_1
XBS2_10 slin2_10  fall_s vdda vss sg13g2_buf_1
XBS1_11 slin1_11  fall_s vdda vss sg13g2_buf_1
XBS2_11 slin2_11  rise_s vdda vss sg13g2_buf_1
XBS1_12 slin1_12  rise_s vdda vss sg13g2_buf_1
XBS2_12 slin2_12  fall_s vdda vss sg13g2_buf_1
XBS1_13 slin1_13  fall_s vdda vss sg13g2_buf_1
XBS2_13 slin2_13  rise_s vdda vss sg13g2_buf_1
XBS1_14 slin1_14  rise_s vdda vss sg13g2_buf_1
XBS2_14 slin2_14  fall_s vdda vss sg13g2_buf_1
XBS1_15 slin1_15  fall_s vdda vss sg13g2_buf_1
XBS2_15 slin2_15  rise_s vdda vss sg13g2_buf_1

* -----------------------------------------------------------------------------
* Global wires
* -----------------------------------------------------------------------------
* As in tcam64, four segments long.

XCMLEN  mlen  vss cparasitic c=56f
XCMLRST mlrst vss cparasitic c=56f
XCS1_0  slin1_0   vss cparasitic c=56f
XCS1_1  slin1_1   vss cparasitic c=56f
XCS1_2  slin1_2   vss cparasitic c=56f
XCS1_3  slin1_3   vss cparasitic c=56f
XCS1_4  slin1_4   vss cparasitic c=56f
XCS1_5  slin1_5   vss cparasitic c=56f
XCS1_6  slin1_6   vss cparasitic c=56f
XCS1_7  slin1_7   vss cparasitic c=56f
XCS1_8  slin1_8   vss cparasitic c=56f
XCS1_9  slin1_9   vss cparasitic c=56f
XCS1_10 slin1_10  vss cparasitic c=56f
XCS1_11 slin1_11  vss cparasitic c=56f
XCS1_12 slin1_12  vss cparasitic c=56f
XCS1_13 slin1_13  vss cparasitic c=56f
XCS1_14 slin1_14  vss cparasitic c=56f
XCS1_15 slin1_15  vss cparasitic c=56f
XCS2_0  slin2_0   vss cparasitic c=56f
XCS2_1  slin2_1   vss cparasitic c=56f
XCS2_2  slin2_2   vss cparasitic c=56f
XCS2_3  slin2_3   vss cparasitic c=56f
XCS2_4  slin2_4   vss cparasitic c=56f
XCS2_5  slin2_5   vss cparasitic c=56f
XCS2_6  slin2_6   vss cparasitic c=56f
XCS2_7  slin2_7   vss cparasitic c=56f
XCS2_8  slin2_8   vss cparasitic c=56f
XCS2_9  slin2_9   vss cparasitic c=56f
XCS2_10 slin2_10  vss cparasitic c=56f
XCS2_11 slin2_11  vss cparasitic c=56f
XCS2_12 slin2_12  vss cparasitic c=56f
XCS2_13 slin2_13  vss cparasitic c=56f
XCS2_14 slin2_14  vss cparasitic c=56f
XCS2_15 slin2_15  vss cparasitic c=56f

* -----------------------------------------------------------------------------
* Segments
* -----------------------------------------------------------------------------

XSEG0
+ slin1_0 slin1_1 slin1_2 slin1_3 slin1_4 slin1_5 slin1_6 slin1_7 slin1_8
+ slin1_9 slin1_10 slin1_11 slin1_12 slin1_13 slin1_14 slin1_15 slin2_0
+ slin2_1 slin2_2 slin2_3 slin2_4 slin2_5 slin2_6 slin2_7 slin2_8 slin2_9
+ slin2_10 slin2_11 slin2_12 slin2_13 slin2_14 slin2_15 mlen mlrst segen_0
+ s0_sl1_0 s0_sl1_1 s0_sl1_2 s0_sl1_3 s0_sl1_4 s0_sl1_5 s0_sl1_6 s0_sl1_7
+ s0_sl1_8 s0_sl1_9 s0_sl1_10 s0_sl1_11 s0_sl1_12 s0_sl1_13 s0_sl1_14
+ s0_sl1_15 s0_sl2_0 s0_sl2_1 s0_sl2_2 s0_sl2_3 s0_sl2_4 s0_sl2_5 s0_sl2_6
+ s0_sl2_7 s0_sl2_8 s0_sl2_9 s0_sl2_10 s0_sl2_11 s0_sl2_12 s0_sl2_13
+ s0_sl2_14 s0_sl2_15 s0_mlen_b s0_rst s0_mloff sleep_gate sleep_b vseg0 vss bank_segment

XSEG1
+ slin1_0 slin1_1 slin1_2 slin1_3 slin1_4 slin1_5 slin1_6 slin1_7 slin1_8
+ slin1_9 slin1_10 slin1_11 slin1_12 slin1_13 slin1_14 slin1_15 slin2_0
+ slin2_1 slin2_2 slin2_3 slin2_4 slin2_5 slin2_6 slin2_7 slin2_8 slin2_9
+ slin2_10 slin2_11 slin2_12 slin2_13 slin2_14 slin2_15 mlen mlrst segen_1
+ s1_sl1_0 s1_sl1_1 s1_sl1_2 s1_sl1_3 s1_sl1_4 s1_sl1_5 s1_sl1_6 s1_sl1_7
+ s1_sl1_8 s1_sl1_9 s1_sl1_10 s1_sl1_11 s1_sl1_12 s1_sl1_13 s1_sl1_14
+ s1_sl1_15 s1_sl2_0 s1_sl2_1 s1_sl2_2 s1_sl2_3 s1_sl2_4 s1_sl2_5 s1_sl2_6
+ s1_sl2_7 s1_sl2_8 s1_sl2_9 s1_sl2_10 s1_sl2_11 s1_sl2_12 s1_sl2_13
+ s1_sl2_14 s1_sl2_15 s1_mlen_b s1_rst s1_mloff sleep_gate sleep_b vseg1 vss bank_segment

XSEG2
+ slin1_0 slin1_1 slin1_2 slin1_3 slin1_4 slin1_5 slin1_6 slin1_7 slin1_8
+ slin1_9 slin1_10 slin1_11 slin1_12 slin1_13 slin1_14 slin1_15 slin2_0
+ slin2_1 slin2_2 slin2_3 slin2_4 slin2_5 slin2_6 slin2_7 slin2_8 slin2_9
+ slin2_10 slin2_11 slin2_12 slin2_13 slin2_14 slin2_15 mlen mlrst segen_2
+ s2_sl1_0 s2_sl1_1 s2_sl1_2 s2_sl1_3 s2_sl1_4 s2_sl1_5 s2_sl1_6 s2_sl1_7
+ s2_sl1_8 s2_sl1_9 s2_sl1_10 s2_sl1_11 s2_sl1_12 s2_sl1_13 s2_sl1_14
+ s2_sl1_15 s2_sl2_0 s2_sl2_1 s2_sl2_2 s2_sl2_3 s2_sl2_4 s2_sl2_5 s2_sl2_6
+ s2_sl2_7 s2_sl2_8 s2_sl2_9 s2_sl2_10 s2_sl2_11 s2_sl2_12 s2_sl2_13
+ s2_sl2_14 s2_sl2_15 s2_mlen_b s2_rst s2_mloff sleep_gate sleep_b vseg2 vss bank_segment

XSEG3
+ slin1_0 slin1_1 slin1_2 slin1_3 slin1_4 slin1_5 slin1_6 slin1_7 slin1_8
+ slin1_9 slin1_10 slin1_11 slin1_12 slin1_13 slin1_14 slin1_15 slin2_0
+ slin2_1 slin2_2 slin2_3 slin2_4 slin2_5 slin2_6 slin2_7 slin2_8 slin2_9
+ slin2_10 slin2_11 slin2_12 slin2_13 slin2_14 slin2_15 mlen mlrst segen_3
+ s3_sl1_0 s3_sl1_1 s3_sl1_2 s3_sl1_3 s3_sl1_4 s3_sl1_5 s3_sl1_6 s3_sl1_7
+ s3_sl1_8 s3_sl1_9 s3_sl1_10 s3_sl1_11 s3_sl1_12 s3_sl1_13 s3_sl1_14
+ s3_sl1_15 s3_sl2_0 s3_sl2_1 s3_sl2_2 s3_sl2_3 s3_sl2_4 s3_sl2_5 s3_sl2_6
+ s3_sl2_7 s3_sl2_8 s3_sl2_9 s3_sl2_10 s3_sl2_11 s3_sl2_12 s3_sl2_13
+ s3_sl2_14 s3_sl2_15 s3_mlen_b s3_rst s3_mloff sleep_gate sleep_b vseg3 vss bank_segment

* -----------------------------------------------------------------------------
* Sixteenth rows
* -----------------------------------------------------------------------------

XMISS
+ s0_sl1_0 s0_sl1_1 s0_sl1_2 s0_sl1_3 s0_sl1_4 s0_sl1_5 s0_sl1_6 s0_sl1_7
+ s0_sl1_8 s0_sl1_9 s0_sl1_10 s0_sl1_11 s0_sl1_12 s0_sl1_13 s0_sl1_14
+ s0_sl1_15 s0_sl2_0 s0_sl2_1 s0_sl2_2 s0_sl2_3 s0_sl2_4 s0_sl2_5 s0_sl2_6
+ s0_sl2_7 s0_sl2_8 s0_sl2_9 s0_sl2_10 s0_sl2_11 s0_sl2_12 s0_sl2_13
+ s0_sl2_14 s0_sl2_15 vseg0 vseg0 vss vseg0 vss vseg0 vss vseg0 vss vseg0 vss
+ vseg0 vss vseg0 vss vseg0 vss vss vseg0 vss vseg0 vss vseg0 vss vseg0 vss
+ vseg0 vss vseg0 vss vseg0 vss s0_mlen_b s0_mloff s0_rst ml_miss g_miss
+ trig_miss mlso_miss vseg0 vss
+ vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0
+ vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0
+ vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0
+ vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0
+ vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0
+ vseg0 vseg0 vseg0 vseg0 sleep_b word_sense
XPAIRS0
+ vss s0_sl1_0 s0_sl1_1 s0_sl1_2 s0_sl1_3 s0_sl1_4 s0_sl1_5 s0_sl1_6 s0_sl1_7
+ s0_sl1_8 s0_sl1_9 s0_sl1_10 s0_sl1_11 s0_sl1_12 s0_sl1_13 s0_sl1_14
+ s0_sl1_15 s0_sl2_0 s0_sl2_1 s0_sl2_2 s0_sl2_3 s0_sl2_4 s0_sl2_5 s0_sl2_6
+ s0_sl2_7 s0_sl2_8 s0_sl2_9 s0_sl2_10 s0_sl2_11 s0_sl2_12 s0_sl2_13
+ s0_sl2_14 s0_sl2_15 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0
+ vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0
+ vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0
+ vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0
+ vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0
+ vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 vseg0 load_pairs rows=1
XFILL0 s0_mlen_b s0_mloff s0_rst sleep_b vseg0 vss sense_filler

XLOAD1
+ s1_mlen_b s1_mloff s1_rst sleep_b vseg1 vss s1_sl1_0 s1_sl1_1 s1_sl1_2
+ s1_sl1_3 s1_sl1_4 s1_sl1_5 s1_sl1_6 s1_sl1_7 s1_sl1_8 s1_sl1_9 s1_sl1_10
+ s1_sl1_11 s1_sl1_12 s1_sl1_13 s1_sl1_14 s1_sl1_15 s1_sl2_0 s1_sl2_1
+ s1_sl2_2 s1_sl2_3 s1_sl2_4 s1_sl2_5 s1_sl2_6 s1_sl2_7 s1_sl2_8 s1_sl2_9
+ s1_sl2_10 s1_sl2_11 s1_sl2_12 s1_sl2_13 s1_sl2_14 s1_sl2_15 vseg1 vseg1
+ vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1
+ vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1
+ vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1
+ vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1
+ vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1 vseg1
+ vseg1 vseg1 load_word

XMATCH
+ s2_sl1_0 s2_sl1_1 s2_sl1_2 s2_sl1_3 s2_sl1_4 s2_sl1_5 s2_sl1_6 s2_sl1_7
+ s2_sl1_8 s2_sl1_9 s2_sl1_10 s2_sl1_11 s2_sl1_12 s2_sl1_13 s2_sl1_14
+ s2_sl1_15 s2_sl2_0 s2_sl2_1 s2_sl2_2 s2_sl2_3 s2_sl2_4 s2_sl2_5 s2_sl2_6
+ s2_sl2_7 s2_sl2_8 s2_sl2_9 s2_sl2_10 s2_sl2_11 s2_sl2_12 s2_sl2_13
+ s2_sl2_14 s2_sl2_15 vss vseg2 vss vseg2 vss vseg2 vss vseg2 vss vseg2 vss
+ vseg2 vss vseg2 vss vseg2 vseg2 vss vseg2 vss vseg2 vss vseg2 vss vseg2 vss
+ vseg2 vss vseg2 vss vseg2 vss s2_mlen_b s2_mloff s2_rst ml_match g_match
+ trig_match mlso_match vseg2 vss
+ vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2
+ vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2
+ vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2
+ vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2
+ vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2
+ vseg2 vseg2 vseg2 vseg2 sleep_b word_sense
XPAIRS2
+ vss s2_sl1_0 s2_sl1_1 s2_sl1_2 s2_sl1_3 s2_sl1_4 s2_sl1_5 s2_sl1_6 s2_sl1_7
+ s2_sl1_8 s2_sl1_9 s2_sl1_10 s2_sl1_11 s2_sl1_12 s2_sl1_13 s2_sl1_14
+ s2_sl1_15 s2_sl2_0 s2_sl2_1 s2_sl2_2 s2_sl2_3 s2_sl2_4 s2_sl2_5 s2_sl2_6
+ s2_sl2_7 s2_sl2_8 s2_sl2_9 s2_sl2_10 s2_sl2_11 s2_sl2_12 s2_sl2_13
+ s2_sl2_14 s2_sl2_15 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2
+ vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2
+ vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2
+ vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2
+ vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2
+ vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 vseg2 load_pairs rows=1
XFILL2 s2_mlen_b s2_mloff s2_rst sleep_b vseg2 vss sense_filler

XLOAD3
+ s3_mlen_b s3_mloff s3_rst sleep_b vseg3 vss s3_sl1_0 s3_sl1_1 s3_sl1_2
+ s3_sl1_3 s3_sl1_4 s3_sl1_5 s3_sl1_6 s3_sl1_7 s3_sl1_8 s3_sl1_9 s3_sl1_10
+ s3_sl1_11 s3_sl1_12 s3_sl1_13 s3_sl1_14 s3_sl1_15 s3_sl2_0 s3_sl2_1
+ s3_sl2_2 s3_sl2_3 s3_sl2_4 s3_sl2_5 s3_sl2_6 s3_sl2_7 s3_sl2_8 s3_sl2_9
+ s3_sl2_10 s3_sl2_11 s3_sl2_12 s3_sl2_13 s3_sl2_14 s3_sl2_15 vseg3 vseg3
+ vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3
+ vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3
+ vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3
+ vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3
+ vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3 vseg3
+ vseg3 vseg3 load_word

* MLSO loads, flip-flop D input and wire
XFMATCH qm qmb vss mlso_match vdda vdda vss sg13g2_dfrbp_1
XFMISS  qs qsb vss mlso_miss  vdda vdda vss sg13g2_dfrbp_1
XCSM mlso_match vss cparasitic c=3f
XCSS mlso_miss  vss cparasitic c=3f

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------
* The step is held to 20 ps. At 100 ps between edges it read the search time
* 17 ps short at ss_hot, against 1 ps at 10 ps. The KLU solver took the tt
* run from 46 to 27 s of CPU, every printed figure the same to six digits
* but the disabled segment's idle current, 9.634250 against 9.634247 nA
* (clean-clone CI run of 8efc9c3).

.options num_threads=1 klu
.csparam vsup = {vdd}
.csparam te1  = {te1}
.csparam te2  = {te2}
.csparam te0  = {te0}
.save v(mlen) v(mlso_match) v(mlso_miss)
+ v(s0_mloff) v(s1_mloff) v(s2_mloff) v(s3_mloff)
+ v(xseg3.ml_dummy) v(xseg3.trig_dummy)
+ i(vseg0) i(vseg1) i(vseg2) i(vseg3)
+ v(s3_sl1_0) v(s3_sl1_1) v(s3_sl1_2) v(s3_sl1_3) v(s3_sl1_4) v(s3_sl1_5)
+ v(s3_sl1_6) v(s3_sl1_7) v(s3_sl1_8) v(s3_sl1_9) v(s3_sl1_10) v(s3_sl1_11)
+ v(s3_sl1_12) v(s3_sl1_13) v(s3_sl1_14) v(s3_sl1_15)
+ v(s3_sl2_0) v(s3_sl2_1) v(s3_sl2_2) v(s3_sl2_3) v(s3_sl2_4) v(s3_sl2_5)
+ v(s3_sl2_6) v(s3_sl2_7) v(s3_sl2_8) v(s3_sl2_9) v(s3_sl2_10) v(s3_sl2_11)
+ v(s3_sl2_12) v(s3_sl2_13) v(s3_sl2_14) v(s3_sl2_15)
.tran 20p 10.6n 0 20p

.control
set num_threads=1
set digits = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
run

* search
meas tran t_mlen when v(mlen)=$&vsup/2 rise=1
meas tran t_mlso when v(mlso_match)=$&vsup/2 rise=1
let t_latch = t_mlen + 5n

* Seven checks, each right when within 10% of its rail: both MLSO flags and
* the MLOFF of each enabled segment at the latch, and the disabled dummy's
* TRIG and MLOFF over the whole run.
meas tran v_match find v(mlso_match) at=$&t_latch
meas tran v_miss  find v(mlso_miss)  at=$&t_latch
meas tran v_off0  find v(s0_mloff)   at=$&t_latch
meas tran v_off1  find v(s1_mloff)   at=$&t_latch
meas tran v_off2  find v(s2_mloff)   at=$&t_latch
meas tran trig3   max  v(xseg3.trig_dummy)
meas tran off3    max  v(s3_mloff)
meas tran ml3     max  v(xseg3.ml_dummy)
let bank_correct = (v_match gt 0.9*vsup) + (v_miss lt 0.1*vsup)
let bank_correct = bank_correct + (v_off0 gt 0.9*vsup) + (v_off1 gt 0.9*vsup)
let bank_correct = bank_correct + (v_off2 gt 0.9*vsup)
let bank_correct = bank_correct + (trig3 lt 0.1*vsup) + (off3 lt 0.1*vsup)

* disabled segment's highest local SL, max(a, b) = (a + b + abs(a - b)) / 2
let sl_peak = 0
foreach d $digits
  meas tran sl1_max max v(s3_sl1_{$d})
  meas tran sl2_max max v(s3_sl2_{$d})
  let sl_peak = (sl_peak + sl1_max + abs(sl_peak - sl1_max)) / 2
  let sl_peak = (sl_peak + sl2_max + abs(sl_peak - sl2_max)) / 2
end

* Energy is taken from e0 to 0.5 ns past the next e0, so that every global
* line has made both of its edges. The disabled segment's current is read
* before the key and again once MLEN has settled.
let t_end    = te0 + 0.5n
let t_settle = te2 + 1n
meas tran q0 integ i(vseg0) from=0 to=$&t_end
meas tran q1 integ i(vseg1) from=0 to=$&t_end
meas tran q2 integ i(vseg2) from=0 to=$&t_end
meas tran q3 integ i(vseg3) from=0 to=$&t_end
meas tran i3_idle avg i(vseg3) from=0 to=$&te1
meas tran i3_mlen avg i(vseg3) from=$&t_settle to=$&te0

let search_time_ns      = (t_mlso - t_mlen)*1e9
let disabled_sl_max_mv  = sl_peak*1e3
let disabled_ml_max_mv  = ml3*1e3
let miss_segment_fj     = -q0*vsup*1e15
let enabled_energy_fj   = -q1*vsup*1e15
let match_segment_fj    = -q2*vsup*1e15
let disabled_energy_fj  = -q3*vsup*1e15
let disabled_idle_na    = -i3_idle*1e9
let disabled_search_na  = -i3_mlen*1e9

* one segment enabled against four, each disabled one drawing as segment 3
let one_segment_pct     = 100*(enabled_energy_fj + 3*disabled_energy_fj)/(4*enabled_energy_fj)
print bank_correct search_time_ns disabled_sl_max_mv disabled_ml_max_mv
print enabled_energy_fj disabled_energy_fj one_segment_pct
print disabled_idle_na disabled_search_na miss_segment_fj match_segment_fj
.endc

.end
