Wramsa write bench
* =============================================================================
* write.sp  One word written against its stored value
* =============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/word.spice
.include $ROOT/cells/periphery.spice
.include $ROOT/cells/sleep_buffer.spice
.include $ROOT/cells/array_switch.spice
.include $ROOT/cells/driver_header.spice
.include $ROOT/cells/load_word.spice

.options num_threads=1

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* The macro supply net is VDDM, never VDD. ngspice puts braces around a node
* that is named like a .param (vdd) when it stands past the 99th node of an
* instance line, which leaves it floating, and the word has 108 ports.

VDDM VDDM 0 {vdd}
VARR VARR 0 {vdd}
VSS  VSS  0 0
VCTL VCTL 0 {vdd}

* -----------------------------------------------------------------------------
* Controller edges
* -----------------------------------------------------------------------------
* e0 at 1.0 ns (WE and data), e1 at 3.5 ns (WL high), e3 at 8.5 ns (WL low),
* next e0 at 11.0 ns (WE low). Even digits are written 0 and odd digits 1.

VWE   WE_S   0 PWL(0 0 1.0n 0 1.05n {vdd} 11.0n {vdd} 11.05n 0)
VWL   WL_S   0 PWL(0 0 3.5n 0 3.55n {vdd} 8.5n {vdd} 8.55n 0)
VODD  ODD_S  0 PWL(0 0 1.0n 0 1.05n {vdd})
VEVEN EVEN_S 0 0

* controller output buffers
XBWE WE   WE_S VCTL VSS sg13g2_buf_1
XBWL WLIN WL_S VCTL VSS sg13g2_buf_1
XBSLP SLEEP VSS VCTL VSS sg13g2_buf_1
XBD1_0    DATA1_0   EVEN_S VCTL VSS sg13g2_buf_1
XBD2_0    DATA2_0   ODD_S  VCTL VSS sg13g2_buf_1
XBD1_1    DATA1_1   ODD_S  VCTL VSS sg13g2_buf_1
XBD2_1    DATA2_1   EVEN_S VCTL VSS sg13g2_buf_1
XBD1_2    DATA1_2   EVEN_S VCTL VSS sg13g2_buf_1
XBD2_2    DATA2_2   ODD_S  VCTL VSS sg13g2_buf_1
XBD1_3    DATA1_3   ODD_S  VCTL VSS sg13g2_buf_1
XBD2_3    DATA2_3   EVEN_S VCTL VSS sg13g2_buf_1
XBD1_4    DATA1_4   EVEN_S VCTL VSS sg13g2_buf_1
XBD2_4    DATA2_4   ODD_S  VCTL VSS sg13g2_buf_1
XBD1_5    DATA1_5   ODD_S  VCTL VSS sg13g2_buf_1
XBD2_5    DATA2_5   EVEN_S VCTL VSS sg13g2_buf_1
XBD1_6    DATA1_6   EVEN_S VCTL VSS sg13g2_buf_1
XBD2_6    DATA2_6   ODD_S  VCTL VSS sg13g2_buf_1
XBD1_7    DATA1_7   ODD_S  VCTL VSS sg13g2_buf_1
XBD2_7    DATA2_7   EVEN_S VCTL VSS sg13g2_buf_1
XBD1_8    DATA1_8   EVEN_S VCTL VSS sg13g2_buf_1
XBD2_8    DATA2_8   ODD_S  VCTL VSS sg13g2_buf_1
XBD1_9    DATA1_9   ODD_S  VCTL VSS sg13g2_buf_1
XBD2_9    DATA2_9   EVEN_S VCTL VSS sg13g2_buf_1
XBD1_10   DATA1_10  EVEN_S VCTL VSS sg13g2_buf_1
XBD2_10   DATA2_10  ODD_S  VCTL VSS sg13g2_buf_1
XBD1_11   DATA1_11  ODD_S  VCTL VSS sg13g2_buf_1
XBD2_11   DATA2_11  EVEN_S VCTL VSS sg13g2_buf_1
XBD1_12   DATA1_12  EVEN_S VCTL VSS sg13g2_buf_1
XBD2_12   DATA2_12  ODD_S  VCTL VSS sg13g2_buf_1
XBD1_13   DATA1_13  ODD_S  VCTL VSS sg13g2_buf_1
XBD2_13   DATA2_13  EVEN_S VCTL VSS sg13g2_buf_1
XBD1_14   DATA1_14  EVEN_S VCTL VSS sg13g2_buf_1
XBD2_14   DATA2_14  ODD_S  VCTL VSS sg13g2_buf_1
XBD1_15   DATA1_15  ODD_S  VCTL VSS sg13g2_buf_1
XBD2_15   DATA2_15  EVEN_S VCTL VSS sg13g2_buf_1

* -----------------------------------------------------------------------------
* Supply switches
* -----------------------------------------------------------------------------
* SLEEP is held low. The cells' rails come through the array header and
* footer, and the drivers' supply through their own header, as in the macro.
* The array header has its own source, whose peak current in the write bounds
* the drop along the rows' VDDA and VSSA rails.

XSLEEP SLEEP SLEEP_GATE SLEEP_B VDDM VSS sleep_buffer
XARRAY SLEEP_GATE SLEEP_B VDDA VSSA VARR VSS array_switch
XDRIVE SLEEP_GATE VDDP VDDM VSS VDDA VSSA driver_header

* -----------------------------------------------------------------------------
* Write path
* -----------------------------------------------------------------------------

* Word lines 1 to 15 stay low.
XWRITE
+ WLIN VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WE DATA1_0
+ DATA1_1 DATA1_2 DATA1_3 DATA1_4 DATA1_5 DATA1_6 DATA1_7 DATA1_8 DATA1_9
+ DATA1_10 DATA1_11 DATA1_12 DATA1_13 DATA1_14 DATA1_15 DATA2_0 DATA2_1
+ DATA2_2 DATA2_3 DATA2_4 DATA2_5 DATA2_6 DATA2_7 DATA2_8 DATA2_9 DATA2_10
+ DATA2_11 DATA2_12 DATA2_13 DATA2_14 DATA2_15 WL WL_IDLE1 WL_IDLE2 WL_IDLE3
+ WL_IDLE4 WL_IDLE5 WL_IDLE6 WL_IDLE7 WL_IDLE8 WL_IDLE9 WL_IDLE10 WL_IDLE11
+ WL_IDLE12 WL_IDLE13 WL_IDLE14 WL_IDLE15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5
+ BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0
+ BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5 BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10
+ BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15 BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5
+ BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11 BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0
+ BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5 BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10
+ BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15 VDDP VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS SLEEP_GATE VDDA VSSA VDDM write_periphery

* rows not held
* The other 15 words load the bit lines with their cell pairs' access
* drains and their rows' share of each line, as drawn.
XLOAD
+ VDDM VDDM VSS SLEEP_B VDDM VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10
+ BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4
+ BLB1_5 BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14
+ BLB1_15 BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10
+ BL2_11 BL2_12 BL2_13 BL2_14 BL2_15 BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4
+ BLB2_5 BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14
+ BLB2_15 load_word words=15

* -----------------------------------------------------------------------------
* Word
* -----------------------------------------------------------------------------
* The sense path idles: ML held in reset, feed off, search lines low.

XWORD WL
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15
+ BLB1_0 BLB1_1 BLB1_2 BLB1_3 BLB1_4 BLB1_5 BLB1_6 BLB1_7 BLB1_8 BLB1_9 BLB1_10 BLB1_11 BLB1_12 BLB1_13 BLB1_14 BLB1_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11 BL2_12 BL2_13 BL2_14 BL2_15
+ BLB2_0 BLB2_1 BLB2_2 BLB2_3 BLB2_4 BLB2_5 BLB2_6 BLB2_7 BLB2_8 BLB2_9 BLB2_10 BLB2_11 BLB2_12 BLB2_13 BLB2_14 BLB2_15
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VDDM VSS VDDM ML TRIG MLSO VDDA VSSA VDDM VSS SLEEP_B word

* stored values, the complement of the data
.ic v(xword.d1_0)={vdd} v(xword.xp0.xd1_qb)=0
.ic v(xword.d2_0)=0 v(xword.xp0.xd2_qb)={vdd}
.ic v(xword.d1_1)=0 v(xword.xp1.xd1_qb)={vdd}
.ic v(xword.d2_1)={vdd} v(xword.xp1.xd2_qb)=0
.ic v(xword.d1_2)={vdd} v(xword.xp2.xd1_qb)=0
.ic v(xword.d2_2)=0 v(xword.xp2.xd2_qb)={vdd}
.ic v(xword.d1_3)=0 v(xword.xp3.xd1_qb)={vdd}
.ic v(xword.d2_3)={vdd} v(xword.xp3.xd2_qb)=0
.ic v(xword.d1_4)={vdd} v(xword.xp4.xd1_qb)=0
.ic v(xword.d2_4)=0 v(xword.xp4.xd2_qb)={vdd}
.ic v(xword.d1_5)=0 v(xword.xp5.xd1_qb)={vdd}
.ic v(xword.d2_5)={vdd} v(xword.xp5.xd2_qb)=0
.ic v(xword.d1_6)={vdd} v(xword.xp6.xd1_qb)=0
.ic v(xword.d2_6)=0 v(xword.xp6.xd2_qb)={vdd}
.ic v(xword.d1_7)=0 v(xword.xp7.xd1_qb)={vdd}
.ic v(xword.d2_7)={vdd} v(xword.xp7.xd2_qb)=0
.ic v(xword.d1_8)={vdd} v(xword.xp8.xd1_qb)=0
.ic v(xword.d2_8)=0 v(xword.xp8.xd2_qb)={vdd}
.ic v(xword.d1_9)=0 v(xword.xp9.xd1_qb)={vdd}
.ic v(xword.d2_9)={vdd} v(xword.xp9.xd2_qb)=0
.ic v(xword.d1_10)={vdd} v(xword.xp10.xd1_qb)=0
.ic v(xword.d2_10)=0 v(xword.xp10.xd2_qb)={vdd}
.ic v(xword.d1_11)=0 v(xword.xp11.xd1_qb)={vdd}
.ic v(xword.d2_11)={vdd} v(xword.xp11.xd2_qb)=0
.ic v(xword.d1_12)={vdd} v(xword.xp12.xd1_qb)=0
.ic v(xword.d2_12)=0 v(xword.xp12.xd2_qb)={vdd}
.ic v(xword.d1_13)=0 v(xword.xp13.xd1_qb)={vdd}
.ic v(xword.d2_13)={vdd} v(xword.xp13.xd2_qb)=0
.ic v(xword.d1_14)={vdd} v(xword.xp14.xd1_qb)=0
.ic v(xword.d2_14)=0 v(xword.xp14.xd2_qb)={vdd}
.ic v(xword.d1_15)=0 v(xword.xp15.xd1_qb)={vdd}
.ic v(xword.d2_15)={vdd} v(xword.xp15.xd2_qb)=0

* -----------------------------------------------------------------------------
* Run and figures
* -----------------------------------------------------------------------------
* A cell is written when Q is within 10% of its new rail. The worst cell is
* folded from the per-cell margins with min(a, b) = (a + b - abs(a - b)) / 2,
* and its |Q - QB| is read after WL has fallen.

.control
set num_threads=1
set evens = ( 0 2 4 6 8 10 12 14 )
set odds  = ( 1 3 5 7 9 11 13 15 )
set digits = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )

save v(vddm) v(wlin) v(we) v(wl) v(bl1_0) v(blb1_0) i(varr)
foreach d $digits
  save v(xword.d1_{$d}) v(xword.xp{$d}.xd1_qb) v(xword.d2_{$d}) v(xword.xp{$d}.xd2_qb)
end
tran 20p 12n

* digit 0 for the datasheet's timing diagram
set filetype=ascii
write write.raw v(we) v(wlin) v(wl) v(bl1_0) v(blb1_0) v(xword.d1_0) v(xword.xp0.xd1_qb)

* even digits go to 0 (D1 low, D2 high), odd digits to 1
let wl_norm = v(wlin) / v(vddm)
let margin  = v(vddm)
let split   = 2 * v(vddm)
foreach d $evens
  let next   = 0.1 * v(vddm) - v(xword.d1_{$d})
  let margin = (margin + next - abs(margin - next)) / 2
  let next   = v(xword.xp{$d}.xd1_qb) - v(xword.d1_{$d})
  let split  = (split + next - abs(split - next)) / 2
  let next   = v(xword.d2_{$d}) - 0.9 * v(vddm)
  let margin = (margin + next - abs(margin - next)) / 2
  let next   = v(xword.d2_{$d}) - v(xword.xp{$d}.xd2_qb)
  let split  = (split + next - abs(split - next)) / 2
end
foreach d $odds
  let next   = v(xword.d1_{$d}) - 0.9 * v(vddm)
  let margin = (margin + next - abs(margin - next)) / 2
  let next   = v(xword.d1_{$d}) - v(xword.xp{$d}.xd1_qb)
  let split  = (split + next - abs(split - next)) / 2
  let next   = 0.1 * v(vddm) - v(xword.d2_{$d})
  let margin = (margin + next - abs(margin - next)) / 2
  let next   = v(xword.xp{$d}.xd2_qb) - v(xword.d2_{$d})
  let split  = (split + next - abs(split - next)) / 2
end

meas tran t_wl      when wl_norm=0.5 rise=1
meas tran t_write   when margin=0 rise=1
meas tran split_end find split at=11.9n
let write_ns    = (t_write - t_wl) * 1e9
let min_cell_mv = split_end * 1e3
print write_ns
meas tran i_array min i(varr) from=3n to=9n
let array_peak_ma = -i_array*1e3
print array_peak_ma
print min_cell_mv
.endc

.end
