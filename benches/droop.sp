Wramsa driver supply droop, two searches and a write with its precharge

* =============================================================================
* droop.sp  VDDP during back-to-back searches and a bit-line precharge
* =============================================================================

.include sg13g2_stdcell.spice
.include $ROOT/cells/periphery.spice
.include $ROOT/cells/load_word.spice
.include $ROOT/cells/dummy_sense.spice
.include $ROOT/cells/sleep_buffer.spice
.include $ROOT/cells/driver_header.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

VSUP vsup 0 {vdd}
VHDR vhdr 0 {vdd}
VSS  vss  0 0

* -----------------------------------------------------------------------------
* Controller outputs
* -----------------------------------------------------------------------------
* Slots of 10 ns at 100 MHz. Every digit of the key flips at e1 of the two
* search slots (2.5 and 12.5 ns), so all 32 search lines switch. The write
* slot starts at 20 ns: WE and the data at e0, word line 0 from e1 to e3,
* and WE falls at the next e0 (30 ns), when all 64 bit lines precharge and
* the 32 that were written low rise at once.

.param tedge = 50p
VKEY1 key1_s 0 pwl(0 0 2.5n 0 {2.5n+tedge} {vdd} 12.5n {vdd} {12.5n+tedge} 0)
VKEY2 key2_s 0 pwl(0 {vdd} 2.5n {vdd} {2.5n+tedge} 0 12.5n 0 {12.5n+tedge} {vdd})
VWE   we_s   0 pwl(0 0 20n 0 {20n+tedge} {vdd} 30n {vdd} {30n+tedge} 0)
VWL   wl_s   0 pwl(0 0 22.5n 0 {22.5n+tedge} {vdd} 27.5n {vdd} {27.5n+tedge} 0)
VDATA data_s 0 pwl(0 0 20n 0 {20n+tedge} {vdd})

XBWE  we       we_s   vsup vss sg13g2_buf_1
XBWL  wlin_0   wl_s   vsup vss sg13g2_buf_1
XBSLP sleep_in vss    vsup vss sg13g2_buf_1
XBDB  datab    data_s vsup vss sg13g2_buf_1

XBS1_0   slin1_0   key1_s vsup vss sg13g2_buf_1
XBS2_0   slin2_0   key2_s vsup vss sg13g2_buf_1
XBS1_1   slin1_1   key1_s vsup vss sg13g2_buf_1
XBS2_1   slin2_1   key2_s vsup vss sg13g2_buf_1
XBS1_2   slin1_2   key1_s vsup vss sg13g2_buf_1
XBS2_2   slin2_2   key2_s vsup vss sg13g2_buf_1
XBS1_3   slin1_3   key1_s vsup vss sg13g2_buf_1
XBS2_3   slin2_3   key2_s vsup vss sg13g2_buf_1
XBS1_4   slin1_4   key1_s vsup vss sg13g2_buf_1
XBS2_4   slin2_4   key2_s vsup vss sg13g2_buf_1
XBS1_5   slin1_5   key1_s vsup vss sg13g2_buf_1
XBS2_5   slin2_5   key2_s vsup vss sg13g2_buf_1
XBS1_6   slin1_6   key1_s vsup vss sg13g2_buf_1
XBS2_6   slin2_6   key2_s vsup vss sg13g2_buf_1
XBS1_7   slin1_7   key1_s vsup vss sg13g2_buf_1
XBS2_7   slin2_7   key2_s vsup vss sg13g2_buf_1
XBS1_8   slin1_8   key1_s vsup vss sg13g2_buf_1
XBS2_8   slin2_8   key2_s vsup vss sg13g2_buf_1
XBS1_9   slin1_9   key1_s vsup vss sg13g2_buf_1
XBS2_9   slin2_9   key2_s vsup vss sg13g2_buf_1
XBS1_10  slin1_10  key1_s vsup vss sg13g2_buf_1
XBS2_10  slin2_10  key2_s vsup vss sg13g2_buf_1
XBS1_11  slin1_11  key1_s vsup vss sg13g2_buf_1
XBS2_11  slin2_11  key2_s vsup vss sg13g2_buf_1
XBS1_12  slin1_12  key1_s vsup vss sg13g2_buf_1
XBS2_12  slin2_12  key2_s vsup vss sg13g2_buf_1
XBS1_13  slin1_13  key1_s vsup vss sg13g2_buf_1
XBS2_13  slin2_13  key2_s vsup vss sg13g2_buf_1
XBS1_14  slin1_14  key1_s vsup vss sg13g2_buf_1
XBS2_14  slin2_14  key2_s vsup vss sg13g2_buf_1
XBS1_15  slin1_15  key1_s vsup vss sg13g2_buf_1
XBS2_15  slin2_15  key2_s vsup vss sg13g2_buf_1

* data 1 into every D1 cell and 0 into every D2 cell
XBD1_0   data1_0   data_s vsup vss sg13g2_buf_1
XBD2_0   data2_0   datab  vsup vss sg13g2_buf_1
XBD1_1   data1_1   data_s vsup vss sg13g2_buf_1
XBD2_1   data2_1   datab  vsup vss sg13g2_buf_1
XBD1_2   data1_2   data_s vsup vss sg13g2_buf_1
XBD2_2   data2_2   datab  vsup vss sg13g2_buf_1
XBD1_3   data1_3   data_s vsup vss sg13g2_buf_1
XBD2_3   data2_3   datab  vsup vss sg13g2_buf_1
XBD1_4   data1_4   data_s vsup vss sg13g2_buf_1
XBD2_4   data2_4   datab  vsup vss sg13g2_buf_1
XBD1_5   data1_5   data_s vsup vss sg13g2_buf_1
XBD2_5   data2_5   datab  vsup vss sg13g2_buf_1
XBD1_6   data1_6   data_s vsup vss sg13g2_buf_1
XBD2_6   data2_6   datab  vsup vss sg13g2_buf_1
XBD1_7   data1_7   data_s vsup vss sg13g2_buf_1
XBD2_7   data2_7   datab  vsup vss sg13g2_buf_1
XBD1_8   data1_8   data_s vsup vss sg13g2_buf_1
XBD2_8   data2_8   datab  vsup vss sg13g2_buf_1
XBD1_9   data1_9   data_s vsup vss sg13g2_buf_1
XBD2_9   data2_9   datab  vsup vss sg13g2_buf_1
XBD1_10  data1_10  data_s vsup vss sg13g2_buf_1
XBD2_10  data2_10  datab  vsup vss sg13g2_buf_1
XBD1_11  data1_11  data_s vsup vss sg13g2_buf_1
XBD2_11  data2_11  datab  vsup vss sg13g2_buf_1
XBD1_12  data1_12  data_s vsup vss sg13g2_buf_1
XBD2_12  data2_12  datab  vsup vss sg13g2_buf_1
XBD1_13  data1_13  data_s vsup vss sg13g2_buf_1
XBD2_13  data2_13  datab  vsup vss sg13g2_buf_1
XBD1_14  data1_14  data_s vsup vss sg13g2_buf_1
XBD2_14  data2_14  datab  vsup vss sg13g2_buf_1
XBD1_15  data1_15  data_s vsup vss sg13g2_buf_1
XBD2_15  data2_15  datab  vsup vss sg13g2_buf_1

* -----------------------------------------------------------------------------
* Driver domain
* -----------------------------------------------------------------------------
* The drivers' supply VDDP behind its header, with the macro's decoupling.
* The header has its own source, whose peak current bounds the drop along
* the column band's VDDP rails.
* The array rails and the n-well of the word-line column are held at the
* supply, since no cell is written here.

XSLEEP sleep_in sleep_gate sleep_b vsup vss sleep_buffer
XDRIVE sleep_gate vddp vhdr vss vsup vss driver_header

XSEARCH
+ slin1_0 slin1_1 slin1_2 slin1_3 slin1_4 slin1_5 slin1_6 slin1_7 slin1_8
+ slin1_9 slin1_10 slin1_11 slin1_12 slin1_13 slin1_14 slin1_15 slin2_0
+ slin2_1 slin2_2 slin2_3 slin2_4 slin2_5 slin2_6 slin2_7 slin2_8 slin2_9
+ slin2_10 slin2_11 slin2_12 slin2_13 slin2_14 slin2_15 vss vss sl1_0 sl1_1
+ sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12 sl1_13
+ sl1_14 sl1_15 sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9
+ sl2_10 sl2_11 sl2_12 sl2_13 sl2_14 sl2_15 mlen_b mlrst vddp vsup vss bl1_0
+ bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12
+ bl1_13 bl1_14 bl1_15 blb1_0 blb1_1 blb1_2 blb1_3 blb1_4 blb1_5 blb1_6
+ blb1_7 blb1_8 blb1_9 blb1_10 blb1_11 blb1_12 blb1_13 blb1_14 blb1_15 bl2_0
+ bl2_1 bl2_2 bl2_3 bl2_4 bl2_5 bl2_6 bl2_7 bl2_8 bl2_9 bl2_10 bl2_11 bl2_12
+ bl2_13 bl2_14 bl2_15 blb2_0 blb2_1 blb2_2 blb2_3 blb2_4 blb2_5 blb2_6
+ blb2_7 blb2_8 blb2_9 blb2_10 blb2_11 blb2_12 blb2_13 blb2_14 blb2_15
+ sleep_b search_periphery

XWRITE
+ wlin_0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss we
+ data1_0 data1_1 data1_2 data1_3 data1_4 data1_5 data1_6 data1_7 data1_8
+ data1_9 data1_10 data1_11 data1_12 data1_13 data1_14 data1_15 data2_0
+ data2_1 data2_2 data2_3 data2_4 data2_5 data2_6 data2_7 data2_8 data2_9
+ data2_10 data2_11 data2_12 data2_13 data2_14 data2_15 wl_0 wl_1 wl_2 wl_3
+ wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 bl1_0
+ bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12
+ bl1_13 bl1_14 bl1_15 blb1_0 blb1_1 blb1_2 blb1_3 blb1_4 blb1_5 blb1_6
+ blb1_7 blb1_8 blb1_9 blb1_10 blb1_11 blb1_12 blb1_13 blb1_14 blb1_15 bl2_0
+ bl2_1 bl2_2 bl2_3 bl2_4 bl2_5 bl2_6 bl2_7 bl2_8 bl2_9 bl2_10 bl2_11 bl2_12
+ bl2_13 bl2_14 bl2_15 blb2_0 blb2_1 blb2_2 blb2_3 blb2_4 blb2_5 blb2_6
+ blb2_7 blb2_8 blb2_9 blb2_10 blb2_11 blb2_12 blb2_13 blb2_14 blb2_15 vddp
+ vss slin1_0 slin1_1 slin1_2 slin1_3 slin1_4 slin1_5 slin1_6 slin1_7 slin1_8
+ slin1_9 slin1_10 slin1_11 slin1_12 slin1_13 slin1_14 slin1_15 slin2_0
+ slin2_1 slin2_2 slin2_3 slin2_4 slin2_5 slin2_6 slin2_7 slin2_8 slin2_9
+ slin2_10 slin2_11 slin2_12 slin2_13 slin2_14 slin2_15 sleep_gate vsup vss
+ vsup write_periphery

* -----------------------------------------------------------------------------
* Line loads
* -----------------------------------------------------------------------------
* Every search line carries 16 word rows and the dummy row, every bit line 16
* word rows. Word line 0 carries the 64 access gates of its row.

XLOAD
+ vsup vsup vss sleep_b vsup vss sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6
+ sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12 sl1_13 sl1_14 sl1_15 sl2_0 sl2_1
+ sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7 sl2_8 sl2_9 sl2_10 sl2_11 sl2_12 sl2_13
+ sl2_14 sl2_15 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9
+ bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 blb1_0 blb1_1 blb1_2 blb1_3
+ blb1_4 blb1_5 blb1_6 blb1_7 blb1_8 blb1_9 blb1_10 blb1_11 blb1_12 blb1_13
+ blb1_14 blb1_15 bl2_0 bl2_1 bl2_2 bl2_3 bl2_4 bl2_5 bl2_6 bl2_7 bl2_8 bl2_9
+ bl2_10 bl2_11 bl2_12 bl2_13 bl2_14 bl2_15 blb2_0 blb2_1 blb2_2 blb2_3
+ blb2_4 blb2_5 blb2_6 blb2_7 blb2_8 blb2_9 blb2_10 blb2_11 blb2_12 blb2_13
+ blb2_14 blb2_15 load_word words=16

XDUMMY
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11
+ sl1_12 sl1_13 sl1_14 sl1_15 sl2_0 sl2_1 sl2_2 sl2_3 sl2_4 sl2_5 sl2_6 sl2_7
+ sl2_8 sl2_9 sl2_10 sl2_11 sl2_12 sl2_13 sl2_14 sl2_15 vsup vss sleep_b
+ ml_dummy trig_dummy mloff vsup vss dummy_sense

XWLG vss wl_0 vss vss sg13_lv_nmos w=19.2u l=0.13u

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------

.options num_threads=1
.csparam vsup = {vdd}
.save v(vddp) v(sl1_0) v(bl1_0) v(blb1_0) v(wl_0) i(vsup) i(vhdr)
.tran 20p 34n

.control
set num_threads=1
run

meas tran search_min  min v(vddp) from=2n  to=20n
meas tran write_min   min v(vddp) from=20n to=30n
meas tran precharge_min min v(vddp) from=30n to=34n
meas tran sl_settled  find v(sl1_0) at=5n
meas tran bl_written  find v(blb1_0) at=29.9n
meas tran bl_restored find v(blb1_0) at=33.9n
meas tran i_header min i(vhdr) from=2n to=34n

let vddp_search_droop_pct    = (vsup - search_min)/vsup*100
let vddp_write_droop_pct     = (vsup - write_min)/vsup*100
let vddp_precharge_droop_pct = (vsup - precharge_min)/vsup*100
let vddp_droop_pct = vddp_search_droop_pct
if vddp_write_droop_pct > vddp_droop_pct
  let vddp_droop_pct = vddp_write_droop_pct
end
if vddp_precharge_droop_pct > vddp_droop_pct
  let vddp_droop_pct = vddp_precharge_droop_pct
end
print vddp_search_droop_pct vddp_write_droop_pct vddp_precharge_droop_pct vddp_droop_pct
print sl_settled bl_written bl_restored
let header_peak_ma = -i_header*1e3
print header_peak_ma
.endc

.end
