Wramsa function, two words and the dummy under the controller

* =============================================================================
* function.sp  Write and search of two words through the controller
* =============================================================================

.include sg13g2_stdcell.spice
.include $ROOT/cells/word.spice
.include $ROOT/cells/dummy_sense.spice
.include $ROOT/cells/load_word.spice
.include $ROOT/cells/periphery.spice
.include $ROOT/cells/sleep_buffer.spice
.include $ROOT/cells/array_switch.spice
.include $ROOT/cells/driver_header.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* The controller's output buffers and flip-flop loads run from VIO.

VDD vdda 0 {vdd}
VIO vio 0 {vdd}
VSS vss 0 0

* -----------------------------------------------------------------------------
* Clock and reset
* -----------------------------------------------------------------------------

VCLK clk   0 pulse(0 {vdd} 1.25n 20p 20p 1.23n 2.5n)
VRST rst_n 0 pwl(0 0 2.5n 0 2.52n {vdd})

* -----------------------------------------------------------------------------
* Controller in d_cosim
* -----------------------------------------------------------------------------
* Bridges and the cosimulation get explicit 10 to 20 ps delays and ramps,
* because their 1 ns defaults move the latch point. The adc threshold has no
* band, so the clock never passes through x and double-steps the controller.
* The controller ports are listed in declaration order, each vector from its
* top bit.

.model adc_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model dac_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                          t_rise=20p t_fall=20p
.model ctrl    d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/function_top.vvp"] delay=10p

* The flags of the fourteen words that are not simulated are held at miss.
AIN [clk rst_n vss vss vss vss
+    vss vss vss vss vss vss vss vss
+    vss vss mlso1 mlso0
+ ] [clk_d rst_n_d mlso15_d mlso14_d mlso13_d mlso12_d
+    mlso11_d mlso10_d mlso9_d mlso8_d mlso7_d mlso6_d mlso5_d mlso4_d
+    mlso3_d mlso2_d mlso1_d mlso0_d
+ ] adc_in

ACTRL [clk_d rst_n_d mlso15_d mlso14_d mlso13_d mlso12_d
+      mlso11_d mlso10_d mlso9_d mlso8_d mlso7_d mlso6_d mlso5_d mlso4_d
+      mlso3_d mlso2_d mlso1_d mlso0_d
+ ] [
+      wl15_d wl14_d wl13_d wl12_d wl11_d wl10_d wl9_d wl8_d
+      wl7_d wl6_d wl5_d wl4_d wl3_d wl2_d wl1_d wl0_d
+      we_d data1_15_d data1_14_d data1_13_d data1_12_d data1_11_d data1_10_d data1_9_d
+      data1_8_d data1_7_d data1_6_d data1_5_d data1_4_d data1_3_d data1_2_d data1_1_d
+      data1_0_d data2_15_d data2_14_d data2_13_d data2_12_d data2_11_d data2_10_d data2_9_d
+      data2_8_d data2_7_d data2_6_d data2_5_d data2_4_d data2_3_d data2_2_d data2_1_d
+      data2_0_d sl1_15_d sl1_14_d sl1_13_d sl1_12_d sl1_11_d sl1_10_d sl1_9_d
+      sl1_8_d sl1_7_d sl1_6_d sl1_5_d sl1_4_d sl1_3_d sl1_2_d sl1_1_d
+      sl1_0_d sl2_15_d sl2_14_d sl2_13_d sl2_12_d sl2_11_d sl2_10_d sl2_9_d
+      sl2_8_d sl2_7_d sl2_6_d sl2_5_d sl2_4_d sl2_3_d sl2_2_d sl2_1_d
+      sl2_0_d mlen_d mlrst_d match1_d match0_d hit_d hit_addr3_d hit_addr2_d
+      hit_addr1_d hit_addr0_d result_valid_d exp_match1_d exp_match0_d exp_hit_d exp_addr3_d exp_addr2_d
+      exp_addr1_d exp_addr0_d exp_valid_d op_index4_d op_index3_d op_index2_d op_index1_d op_index0_d
+ ] ctrl

* Only the outputs that the bench uses are bridged.
AOUT [
+     wl1_d wl0_d we_d data1_15_d data1_14_d data1_13_d data1_12_d data1_11_d
+     data1_10_d data1_9_d data1_8_d data1_7_d data1_6_d data1_5_d data1_4_d data1_3_d
+     data1_2_d data1_1_d data1_0_d data2_15_d data2_14_d data2_13_d data2_12_d data2_11_d
+     data2_10_d data2_9_d data2_8_d data2_7_d data2_6_d data2_5_d data2_4_d data2_3_d
+     data2_2_d data2_1_d data2_0_d sl1_15_d sl1_14_d sl1_13_d sl1_12_d sl1_11_d
+     sl1_10_d sl1_9_d sl1_8_d sl1_7_d sl1_6_d sl1_5_d sl1_4_d sl1_3_d
+     sl1_2_d sl1_1_d sl1_0_d sl2_15_d sl2_14_d sl2_13_d sl2_12_d sl2_11_d
+     sl2_10_d sl2_9_d sl2_8_d sl2_7_d sl2_6_d sl2_5_d sl2_4_d sl2_3_d
+     sl2_2_d sl2_1_d sl2_0_d mlen_d mlrst_d match1_d match0_d hit_d
+     hit_addr3_d hit_addr2_d hit_addr1_d hit_addr0_d exp_match1_d exp_match0_d exp_hit_d exp_addr3_d
+     exp_addr2_d exp_addr1_d exp_addr0_d
+ ] [
+     wl1_a wl0_a we_a data1_15_a data1_14_a data1_13_a data1_12_a data1_11_a
+     data1_10_a data1_9_a data1_8_a data1_7_a data1_6_a data1_5_a data1_4_a data1_3_a
+     data1_2_a data1_1_a data1_0_a data2_15_a data2_14_a data2_13_a data2_12_a data2_11_a
+     data2_10_a data2_9_a data2_8_a data2_7_a data2_6_a data2_5_a data2_4_a data2_3_a
+     data2_2_a data2_1_a data2_0_a sl1_15_a sl1_14_a sl1_13_a sl1_12_a sl1_11_a
+     sl1_10_a sl1_9_a sl1_8_a sl1_7_a sl1_6_a sl1_5_a sl1_4_a sl1_3_a
+     sl1_2_a sl1_1_a sl1_0_a sl2_15_a sl2_14_a sl2_13_a sl2_12_a sl2_11_a
+     sl2_10_a sl2_9_a sl2_8_a sl2_7_a sl2_6_a sl2_5_a sl2_4_a sl2_3_a
+     sl2_2_a sl2_1_a sl2_0_a mlen_a mlrst_a match1_a match0_a hit_a
+     hit_addr3_a hit_addr2_a hit_addr1_a hit_addr0_a exp_match1_a exp_match0_a exp_hit_a exp_addr3_a
+     exp_addr2_a exp_addr1_a exp_addr0_a
+ ] dac_out

* -----------------------------------------------------------------------------
* Controller output buffers
* -----------------------------------------------------------------------------
* Kit buffers give every macro pin a real source impedance and real edges.

XBWLIN0     wlin0     wl0_a       vio vss sg13g2_buf_1
XBWLIN1     wlin1     wl1_a       vio vss sg13g2_buf_1
XBWE        we        we_a        vio vss sg13g2_buf_1
XBDATA1_0   data1_0   data1_0_a   vio vss sg13g2_buf_1
XBDATA1_1   data1_1   data1_1_a   vio vss sg13g2_buf_1
XBDATA1_2   data1_2   data1_2_a   vio vss sg13g2_buf_1
XBDATA1_3   data1_3   data1_3_a   vio vss sg13g2_buf_1
XBDATA1_4   data1_4   data1_4_a   vio vss sg13g2_buf_1
XBDATA1_5   data1_5   data1_5_a   vio vss sg13g2_buf_1
XBDATA1_6   data1_6   data1_6_a   vio vss sg13g2_buf_1
XBDATA1_7   data1_7   data1_7_a   vio vss sg13g2_buf_1
XBDATA1_8   data1_8   data1_8_a   vio vss sg13g2_buf_1
XBDATA1_9   data1_9   data1_9_a   vio vss sg13g2_buf_1
XBDATA1_10  data1_10  data1_10_a  vio vss sg13g2_buf_1
XBDATA1_11  data1_11  data1_11_a  vio vss sg13g2_buf_1
XBDATA1_12  data1_12  data1_12_a  vio vss sg13g2_buf_1
XBDATA1_13  data1_13  data1_13_a  vio vss sg13g2_buf_1
XBDATA1_14  data1_14  data1_14_a  vio vss sg13g2_buf_1
XBDATA1_15  data1_15  data1_15_a  vio vss sg13g2_buf_1
XBDATA2_0   data2_0   data2_0_a   vio vss sg13g2_buf_1
XBDATA2_1   data2_1   data2_1_a   vio vss sg13g2_buf_1
XBDATA2_2   data2_2   data2_2_a   vio vss sg13g2_buf_1
XBDATA2_3   data2_3   data2_3_a   vio vss sg13g2_buf_1
XBDATA2_4   data2_4   data2_4_a   vio vss sg13g2_buf_1
XBDATA2_5   data2_5   data2_5_a   vio vss sg13g2_buf_1
XBDATA2_6   data2_6   data2_6_a   vio vss sg13g2_buf_1
XBDATA2_7   data2_7   data2_7_a   vio vss sg13g2_buf_1
XBDATA2_8   data2_8   data2_8_a   vio vss sg13g2_buf_1
XBDATA2_9   data2_9   data2_9_a   vio vss sg13g2_buf_1
XBDATA2_10  data2_10  data2_10_a  vio vss sg13g2_buf_1
XBDATA2_11  data2_11  data2_11_a  vio vss sg13g2_buf_1
XBDATA2_12  data2_12  data2_12_a  vio vss sg13g2_buf_1
XBDATA2_13  data2_13  data2_13_a  vio vss sg13g2_buf_1
XBDATA2_14  data2_14  data2_14_a  vio vss sg13g2_buf_1
XBDATA2_15  data2_15  data2_15_a  vio vss sg13g2_buf_1
XBSLIN1_0   slin1_0   sl1_0_a     vio vss sg13g2_buf_1
XBSLIN1_1   slin1_1   sl1_1_a     vio vss sg13g2_buf_1
XBSLIN1_2   slin1_2   sl1_2_a     vio vss sg13g2_buf_1
XBSLIN1_3   slin1_3   sl1_3_a     vio vss sg13g2_buf_1
XBSLIN1_4   slin1_4   sl1_4_a     vio vss sg13g2_buf_1
XBSLIN1_5   slin1_5   sl1_5_a     vio vss sg13g2_buf_1
XBSLIN1_6   slin1_6   sl1_6_a     vio vss sg13g2_buf_1
XBSLIN1_7   slin1_7   sl1_7_a     vio vss sg13g2_buf_1
XBSLIN1_8   slin1_8   sl1_8_a     vio vss sg13g2_buf_1
XBSLIN1_9   slin1_9   sl1_9_a     vio vss sg13g2_buf_1
XBSLIN1_10  slin1_10  sl1_10_a    vio vss sg13g2_buf_1
XBSLIN1_11  slin1_11  sl1_11_a    vio vss sg13g2_buf_1
XBSLIN1_12  slin1_12  sl1_12_a    vio vss sg13g2_buf_1
XBSLIN1_13  slin1_13  sl1_13_a    vio vss sg13g2_buf_1
XBSLIN1_14  slin1_14  sl1_14_a    vio vss sg13g2_buf_1
XBSLIN1_15  slin1_15  sl1_15_a    vio vss sg13g2_buf_1
XBSLIN2_0   slin2_0   sl2_0_a     vio vss sg13g2_buf_1
XBSLIN2_1   slin2_1   sl2_1_a     vio vss sg13g2_buf_1
XBSLIN2_2   slin2_2   sl2_2_a     vio vss sg13g2_buf_1
XBSLIN2_3   slin2_3   sl2_3_a     vio vss sg13g2_buf_1
XBSLIN2_4   slin2_4   sl2_4_a     vio vss sg13g2_buf_1
XBSLIN2_5   slin2_5   sl2_5_a     vio vss sg13g2_buf_1
XBSLIN2_6   slin2_6   sl2_6_a     vio vss sg13g2_buf_1
XBSLIN2_7   slin2_7   sl2_7_a     vio vss sg13g2_buf_1
XBSLIN2_8   slin2_8   sl2_8_a     vio vss sg13g2_buf_1
XBSLIN2_9   slin2_9   sl2_9_a     vio vss sg13g2_buf_1
XBSLIN2_10  slin2_10  sl2_10_a    vio vss sg13g2_buf_1
XBSLIN2_11  slin2_11  sl2_11_a    vio vss sg13g2_buf_1
XBSLIN2_12  slin2_12  sl2_12_a    vio vss sg13g2_buf_1
XBSLIN2_13  slin2_13  sl2_13_a    vio vss sg13g2_buf_1
XBSLIN2_14  slin2_14  sl2_14_a    vio vss sg13g2_buf_1
XBSLIN2_15  slin2_15  sl2_15_a    vio vss sg13g2_buf_1
XBMLEN      mlen      mlen_a      vio vss sg13g2_buf_1
XBMLRST     mlrst     mlrst_a     vio vss sg13g2_buf_1
XBSLEEP     sleep     vss         vio vss sg13g2_buf_1

* -----------------------------------------------------------------------------
* Drivers
* -----------------------------------------------------------------------------
* The macro's periphery and its sleep switches, with SLEEP held low. The
* cells' rails and the drivers' supply come through the macro's own header,
* footer and driver header. Word lines 2 to 15 stay low.

XSLEEP sleep sleep_gate sleep_b vdda vss sleep_buffer
XARRAY sleep_gate sleep_b rail_vdda rail_vssa vdda vss array_switch
XDRIVE sleep_gate rail_vddp vdda vss rail_vdda rail_vssa driver_header

XSEARCH
+ slin1_0 slin1_1 slin1_2 slin1_3 slin1_4 slin1_5 slin1_6 slin1_7 slin1_8
+ slin1_9 slin1_10 slin1_11 slin1_12 slin1_13 slin1_14 slin1_15 slin2_0
+ slin2_1 slin2_2 slin2_3 slin2_4 slin2_5 slin2_6 slin2_7 slin2_8 slin2_9
+ slin2_10 slin2_11 slin2_12 slin2_13 slin2_14 slin2_15 mlen mlrst sl1_0
+ sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8
+ sl2_9 sl2_10 sl2_11 sl2_12 sl2_13 sl2_14 sl2_15 mlen_b mlrst_l rail_vddp
+ vdda vss bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10
+ bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 blb1_0 blb1_1 blb1_2 blb1_3 blb1_4
+ blb1_5 blb1_6 blb1_7 blb1_8 blb1_9 blb1_10 blb1_11 blb1_12 blb1_13 blb1_14
+ blb1_15 bl2_0 bl2_1 bl2_2 bl2_3 bl2_4 bl2_5 bl2_6 bl2_7 bl2_8 bl2_9 bl2_10
+ bl2_11 bl2_12 bl2_13 bl2_14 bl2_15 blb2_0 blb2_1 blb2_2 blb2_3 blb2_4
+ blb2_5 blb2_6 blb2_7 blb2_8 blb2_9 blb2_10 blb2_11 blb2_12 blb2_13 blb2_14
+ blb2_15 sleep_b search_periphery

XWRITE
+ wlin0 wlin1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss we
+ data1_0 data1_1 data1_2 data1_3 data1_4 data1_5 data1_6 data1_7 data1_8
+ data1_9 data1_10 data1_11 data1_12 data1_13 data1_14 data1_15 data2_0
+ data2_1 data2_2 data2_3 data2_4 data2_5 data2_6 data2_7 data2_8 data2_9
+ data2_10 data2_11 data2_12 data2_13 data2_14 data2_15 wl0 wl1 wl_idle2
+ wl_idle3 wl_idle4 wl_idle5 wl_idle6 wl_idle7 wl_idle8 wl_idle9 wl_idle10
+ wl_idle11 wl_idle12 wl_idle13 wl_idle14 wl_idle15 bl1_0 bl1_1 bl1_2 bl1_3
+ bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14
+ bl1_15 blb1_0 blb1_1 blb1_2 blb1_3 blb1_4 blb1_5 blb1_6 blb1_7 blb1_8
+ blb1_9 blb1_10 blb1_11 blb1_12 blb1_13 blb1_14 blb1_15 bl2_0 bl2_1 bl2_2
+ bl2_3 bl2_4 bl2_5 bl2_6 bl2_7 bl2_8 bl2_9 bl2_10 bl2_11 bl2_12 bl2_13
+ bl2_14 bl2_15 blb2_0 blb2_1 blb2_2 blb2_3 blb2_4 blb2_5 blb2_6 blb2_7
+ blb2_8 blb2_9 blb2_10 blb2_11 blb2_12 blb2_13 blb2_14 blb2_15 rail_vddp vss
+ slin1_0 slin1_1 slin1_2 slin1_3 slin1_4 slin1_5 slin1_6 slin1_7 slin1_8
+ slin1_9 slin1_10 slin1_11 slin1_12 slin1_13 slin1_14 slin1_15 slin2_0
+ slin2_1 slin2_2 slin2_3 slin2_4 slin2_5 slin2_6 slin2_7 slin2_8 slin2_9
+ slin2_10 slin2_11 slin2_12 slin2_13 slin2_14 slin2_15 sleep_gate rail_vdda
+ rail_vssa vdda write_periphery

* -----------------------------------------------------------------------------
* Words
* -----------------------------------------------------------------------------

XWORD0 wl0 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8
+ bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 blb1_0 blb1_1 blb1_2
+ blb1_3 blb1_4 blb1_5 blb1_6 blb1_7 blb1_8 blb1_9 blb1_10 blb1_11 blb1_12
+ blb1_13 blb1_14 blb1_15 bl2_0 bl2_1 bl2_2 bl2_3 bl2_4 bl2_5 bl2_6
+ bl2_7 bl2_8 bl2_9 bl2_10 bl2_11 bl2_12 bl2_13 bl2_14 bl2_15 blb2_0
+ blb2_1 blb2_2 blb2_3 blb2_4 blb2_5 blb2_6 blb2_7 blb2_8 blb2_9 blb2_10
+ blb2_11 blb2_12 blb2_13 blb2_14 blb2_15 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4
+ sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12 sl1_13 sl1_14
+ sl1_15 sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8
+ sl2_9 sl2_10 sl2_11 sl2_12 sl2_13 sl2_14 sl2_15 mlen_b mloff mlrst_l
+ ml0 trig0 mlso0 rail_vdda rail_vssa vdda vss sleep_b
+ word

XWORD1 wl1 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8
+ bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 blb1_0 blb1_1 blb1_2
+ blb1_3 blb1_4 blb1_5 blb1_6 blb1_7 blb1_8 blb1_9 blb1_10 blb1_11 blb1_12
+ blb1_13 blb1_14 blb1_15 bl2_0 bl2_1 bl2_2 bl2_3 bl2_4 bl2_5 bl2_6
+ bl2_7 bl2_8 bl2_9 bl2_10 bl2_11 bl2_12 bl2_13 bl2_14 bl2_15 blb2_0
+ blb2_1 blb2_2 blb2_3 blb2_4 blb2_5 blb2_6 blb2_7 blb2_8 blb2_9 blb2_10
+ blb2_11 blb2_12 blb2_13 blb2_14 blb2_15 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4
+ sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12 sl1_13 sl1_14
+ sl1_15 sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8
+ sl2_9 sl2_10 sl2_11 sl2_12 sl2_13 sl2_14 sl2_15 mlen_b mloff mlrst_l
+ ml1 trig1 mlso1 rail_vdda rail_vssa vdda vss sleep_b
+ word

XDUMMY sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9
+ sl1_10 sl1_11 sl1_12 sl1_13 sl1_14 sl1_15 sl2_0 sl2_1 sl2_2 sl2_3
+ sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11 sl2_12 sl2_13
+ sl2_14 sl2_15 mlen_b mlrst_l sleep_b mld trigd mloff vdda vss
+ dummy_sense

* Fourteen words that are not simulated load the search lines, bit lines and
* match-line controls.
XLOAD
+ mlen_b mloff mlrst_l sleep_b vdda vss sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5
+ sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12 sl1_13 sl1_14 sl1_15 sl2_0
+ sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11 sl2_12
+ sl2_13 sl2_14 sl2_15 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8
+ bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 blb1_0 blb1_1 blb1_2 blb1_3
+ blb1_4 blb1_5 blb1_6 blb1_7 blb1_8 blb1_9 blb1_10 blb1_11 blb1_12 blb1_13
+ blb1_14 blb1_15 bl2_0 bl2_1 bl2_2 bl2_3 bl2_4 bl2_5 bl2_6 bl2_7 bl2_8 bl2_9
+ bl2_10 bl2_11 bl2_12 bl2_13 bl2_14 bl2_15 blb2_0 blb2_1 blb2_2 blb2_3
+ blb2_4 blb2_5 blb2_6 blb2_7 blb2_8 blb2_9 blb2_10 blb2_11 blb2_12 blb2_13
+ blb2_14 blb2_15 load_word words=14

* -----------------------------------------------------------------------------
* Sense outputs
* -----------------------------------------------------------------------------
* Each MLSO is loaded by a kit flip-flop input, as at the controller.

XFF0 q0 qn0 vss mlso0 vio vio vss sg13g2_dfrbp_1
XFF1 q1 qn1 vss mlso1 vio vio vss sg13g2_dfrbp_1

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* rst_n is released at 2.52 ns. The controller's reset synchroniser lets go
* after the clock edge at 6.25 ns, and a reset is followed by the wake-up
* count of three cycles, so req_ready rises at 13.75 ns and the first e0 is
* the edge at 16.25 ns. Each operation takes one 10 ns slot: four writes,
* then twelve searches. The result of search k is registered at e1 of the slot after it
* and is read 5 ns later, at 73.75 + 10 (k - 1) ns.
*
* d_cosim gives the controller's outputs as low at the operating point, before
* Icarus has applied the reset, so each match line, its feed nodes and its
* TRIG float on leakage there. At ss_cold ngspice's gmin and source stepping
* fail to find that point and it falls back to a transient operating point,
* which signoff notes (clean-clone CI run of 7f9d3da; with the reset
* synchroniser and before the power domains, dynamic gmin stepping found it).
* The other corners need dynamic gmin stepping. .ic on the cells and
* .nodeset on the lines do not avoid it. The node that stops the operating
* point was not traced. The deck shows instead, at 11 ns, before the first
* write, that every driven control is at its idle level (MLRST and MLEN_B
* high, MLEN, WE, both word lines and MLOFF low), every match line and TRIG
* is reset, and every cell of both words holds a full level (|Q - QB| at
* least 0.8 VDD). If any is not, correct is set to 0.

* The KLU solver took the ss_cold run from 19.0 to 9.2 min of CPU with the
* same figures. With the leaves extracted, the transient operating point at
* ss_cold also failed, on a singular matrix at a floating feed node, until
* gshunt gave every node 1 fA/V to ground, as in the sleep bench (tree of
* 52e5e21; 48 of 48 then). With the leaves of a2def0e the operating point
* failed again at ss_cold (every other corner converged by dynamic gmin
* stepping). itl1=1000 raises the DC iteration limit from 100 to 1000, and
* the ss_cold point then converges by dynamic gmin stepping as the other
* corners do; gshunt=1e-12 converged too, but loads every node a thousand
* times harder (operating point alone, on the extracted leaves of the
* clean-clone CI run of 8efc9c3).
.options num_threads=1 klu gshunt=1e-15 itl1=1000
* The step may grow to 100 ps between edges, where the truncation error
* allows it, which took the tt run from 597 to 449 s of CPU with every
* result the same (signoff sim at tt on the tree of 52e5e21).
.tran 20p 187.5n 0 100p

.control
set num_threads=1
save vdda clk mlen wl0 wl1 mlso0 mlso1 match0_a match1_a hit_a
+    hit_addr3_a hit_addr2_a hit_addr1_a hit_addr0_a exp_match0_a exp_match1_a
+    exp_hit_a exp_addr3_a exp_addr2_a exp_addr1_a exp_addr0_a
+    mlrst_l mlen_b we mloff ml0 ml1 mld trig0 trig1 trigd
set words  = ( 0 1 )
set digits = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
foreach w $words
  foreach d $digits
    save v(xword{$w}.d1_{$d}) v(xword{$w}.xp{$d}.xd1_qb)
    save v(xword{$w}.d2_{$d}) v(xword{$w}.xp{$d}.xd2_qb)
  end
end
run

* start state before the first write
let t_start = 11n
let high = 0.9 * v(vdda)[0]
let low  = 0.1 * v(vdda)[0]
meas tran start_mlrst find v(mlrst_l) at=$&t_start
meas tran start_mlenb find v(mlen_b)  at=$&t_start
let start_ok = (start_mlrst gt high) and (start_mlenb gt high)
foreach node mlen we wl0 wl1 mloff ml0 ml1 mld trig0 trig1 trigd
  meas tran start_level find v($node) at=$&t_start
  let start_ok = start_ok and (start_level lt low)
end

* smallest |Q - QB| of both words, min(a, b) = (a + b - abs(a - b)) / 2
let split = 2 * v(vdda)
foreach w $words
  foreach d $digits
    let next  = abs(v(xword{$w}.d1_{$d}) - v(xword{$w}.xp{$d}.xd1_qb))
    let split = (split + next - abs(split - next)) / 2
    let next  = abs(v(xword{$w}.d2_{$d}) - v(xword{$w}.xp{$d}.xd2_qb))
    let split = (split + next - abs(split - next)) / 2
  end
end
meas tran start_split find split at=$&t_start
let start_ok = start_ok and (start_split ge 0.8 * v(vdda)[0])
let start_cell_mv = start_split * 1e3
echo "start_ok = $&start_ok"
echo "start_cell_mv = $&start_cell_mv"

* effective latch point of the first search
let vmid = v(vdda)[0] / 2
meas tran t_mlen when v(mlen)=$&vmid rise=1
let t_after = t_mlen + 4n
meas tran t_latch when v(clk)=$&vmid rise=1 td=$&t_after
let latch_ns = (t_latch - t_mlen) * 1e9
echo "latch_ns = $&latch_ns"

* flags, hit and address against the expected values
let correct = 0
let key = 1
repeat 12
  let t_read = 73.75n + (key - 1) * 10n
  meas tran flag0  find v(match0_a)     at=$&t_read
  meas tran flag1  find v(match1_a)     at=$&t_read
  meas tran hit    find v(hit_a)        at=$&t_read
  meas tran addr3  find v(hit_addr3_a)  at=$&t_read
  meas tran addr2  find v(hit_addr2_a)  at=$&t_read
  meas tran addr1  find v(hit_addr1_a)  at=$&t_read
  meas tran addr0  find v(hit_addr0_a)  at=$&t_read
  meas tran want0  find v(exp_match0_a) at=$&t_read
  meas tran want1  find v(exp_match1_a) at=$&t_read
  meas tran wanth  find v(exp_hit_a)    at=$&t_read
  meas tran wanta3 find v(exp_addr3_a)  at=$&t_read
  meas tran wanta2 find v(exp_addr2_a)  at=$&t_read
  meas tran wanta1 find v(exp_addr1_a)  at=$&t_read
  meas tran wanta0 find v(exp_addr0_a)  at=$&t_read
  let right0 = abs(flag0 - want0) lt vmid
  let right1 = abs(flag1 - want1) lt vmid
  let righth = abs(hit - wanth) lt vmid
  let righta = abs(addr3 - wanta3) lt vmid and abs(addr2 - wanta2) lt vmid and abs(addr1 - wanta1) lt vmid and abs(addr0 - wanta0) lt vmid
  let correct = correct + right0 + right1 + righth + righta
  echo "key $&key: flags $&right0 $&right1 hit $&righth address $&righta (1 is right)"
  let key = key + 1
end
if start_ok eq 0
  echo "start state wrong before the first write"
  let correct = 0
end
echo "correct = $&correct"
.endc

.end
