Wramsa macro power, back-to-back searches at 100 MHz

* =============================================================================
* power.sp  Macro supply power over back-to-back searches
* =============================================================================

.include sg13g2_stdcell.spice
.include $ROOT/cells/tcam16x16.spice
.include $ROOT/build/leakage_ic.spice
.include $ROOT/build/power_flags.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Only VDDM is measured. The controller's output buffers and the flip-flop
* loads on MLSO run from VCTL.

VDDM vddm 0 {vdd}
VCTL vctl 0 {vdd}
VSS  vss  0 0

* -----------------------------------------------------------------------------
* Controller outputs
* -----------------------------------------------------------------------------
* Slot n starts at e0 = 10n ns. MLRST is high from e1 to e2, MLEN from e2 to
* the next e0, and the key of slot n reaches the search lines at e1. Every
* pin is driven by a kit buffer.

VMLRST mlrst_s 0 pulse(0 {vdd} 2.5n 20p 20p 2.48n 10n)
VMLEN  mlen_s  0 pulse(0 {vdd} 5.0n 20p 20p 4.98n 10n)

.model keys    d_source(input_file="$ROOT/build/power_keys.txt")
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                         t_rise=20p t_fall=20p)

AKEYS [key1_15_d key1_14_d key1_13_d key1_12_d key1_11_d key1_10_d key1_9_d key1_8_d
+       key1_7_d key1_6_d key1_5_d key1_4_d key1_3_d key1_2_d key1_1_d key1_0_d
+       key2_15_d key2_14_d key2_13_d key2_12_d key2_11_d key2_10_d key2_9_d key2_8_d
+       key2_7_d key2_6_d key2_5_d key2_4_d key2_3_d key2_2_d key2_1_d key2_0_d
+ ] keys
AKEYA [key1_15_d key1_14_d key1_13_d key1_12_d key1_11_d key1_10_d key1_9_d key1_8_d
+       key1_7_d key1_6_d key1_5_d key1_4_d key1_3_d key1_2_d key1_1_d key1_0_d
+       key2_15_d key2_14_d key2_13_d key2_12_d key2_11_d key2_10_d key2_9_d key2_8_d
+       key2_7_d key2_6_d key2_5_d key2_4_d key2_3_d key2_2_d key2_1_d key2_0_d
+ ] [
+       key1_15_a key1_14_a key1_13_a key1_12_a key1_11_a key1_10_a key1_9_a key1_8_a
+       key1_7_a key1_6_a key1_5_a key1_4_a key1_3_a key1_2_a key1_1_a key1_0_a
+       key2_15_a key2_14_a key2_13_a key2_12_a key2_11_a key2_10_a key2_9_a key2_8_a
+       key2_7_a key2_6_a key2_5_a key2_4_a key2_3_a key2_2_a key2_1_a key2_0_a
+ ] dac_out

XBEN   mlen      mlen_s  vctl vss sg13g2_buf_1
XBRST  mlrst     mlrst_s vctl vss sg13g2_buf_1
XBWL   wl_idle   vss     vctl vss sg13g2_buf_1
XBWE   we_idle   vss     vctl vss sg13g2_buf_1
XBDATA data_idle vss     vctl vss sg13g2_buf_1
XBSLP  sleep     vss     vctl vss sg13g2_buf_1
XBSL1_0   slin1_0   key1_0_a   vctl vss sg13g2_buf_1
XBSL1_1   slin1_1   key1_1_a   vctl vss sg13g2_buf_1
XBSL1_2   slin1_2   key1_2_a   vctl vss sg13g2_buf_1
XBSL1_3   slin1_3   key1_3_a   vctl vss sg13g2_buf_1
XBSL1_4   slin1_4   key1_4_a   vctl vss sg13g2_buf_1
XBSL1_5   slin1_5   key1_5_a   vctl vss sg13g2_buf_1
XBSL1_6   slin1_6   key1_6_a   vctl vss sg13g2_buf_1
XBSL1_7   slin1_7   key1_7_a   vctl vss sg13g2_buf_1
XBSL1_8   slin1_8   key1_8_a   vctl vss sg13g2_buf_1
XBSL1_9   slin1_9   key1_9_a   vctl vss sg13g2_buf_1
XBSL1_10  slin1_10  key1_10_a  vctl vss sg13g2_buf_1
XBSL1_11  slin1_11  key1_11_a  vctl vss sg13g2_buf_1
XBSL1_12  slin1_12  key1_12_a  vctl vss sg13g2_buf_1
XBSL1_13  slin1_13  key1_13_a  vctl vss sg13g2_buf_1
XBSL1_14  slin1_14  key1_14_a  vctl vss sg13g2_buf_1
XBSL1_15  slin1_15  key1_15_a  vctl vss sg13g2_buf_1
XBSL2_0   slin2_0   key2_0_a   vctl vss sg13g2_buf_1
XBSL2_1   slin2_1   key2_1_a   vctl vss sg13g2_buf_1
XBSL2_2   slin2_2   key2_2_a   vctl vss sg13g2_buf_1
XBSL2_3   slin2_3   key2_3_a   vctl vss sg13g2_buf_1
XBSL2_4   slin2_4   key2_4_a   vctl vss sg13g2_buf_1
XBSL2_5   slin2_5   key2_5_a   vctl vss sg13g2_buf_1
XBSL2_6   slin2_6   key2_6_a   vctl vss sg13g2_buf_1
XBSL2_7   slin2_7   key2_7_a   vctl vss sg13g2_buf_1
XBSL2_8   slin2_8   key2_8_a   vctl vss sg13g2_buf_1
XBSL2_9   slin2_9   key2_9_a   vctl vss sg13g2_buf_1
XBSL2_10  slin2_10  key2_10_a  vctl vss sg13g2_buf_1
XBSL2_11  slin2_11  key2_11_a  vctl vss sg13g2_buf_1
XBSL2_12  slin2_12  key2_12_a  vctl vss sg13g2_buf_1
XBSL2_13  slin2_13  key2_13_a  vctl vss sg13g2_buf_1
XBSL2_14  slin2_14  key2_14_a  vctl vss sg13g2_buf_1
XBSL2_15  slin2_15  key2_15_a  vctl vss sg13g2_buf_1

* -----------------------------------------------------------------------------
* Macro
* -----------------------------------------------------------------------------
* The write path idles with WL and WE low, so the bit lines stay precharged.
* SLEEP is held low. The macro is taken by domain with all three domain
* supplies on VDDM, so that the cells' nodes keep the names that the .ic file
* and the checks below use. The supply node is not named vdd, because ngspice
* brackets a node named like a .param past the 99th node of an instance line
* and leaves it floating.

XMACRO
+ wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle
+ wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle
+ we_idle data_idle data_idle data_idle data_idle data_idle data_idle data_idle
+ data_idle data_idle data_idle data_idle data_idle data_idle data_idle data_idle
+ data_idle data_idle data_idle data_idle data_idle data_idle data_idle data_idle
+ data_idle data_idle data_idle data_idle data_idle data_idle data_idle data_idle
+ data_idle slin1_0 slin1_1 slin1_2 slin1_3 slin1_4 slin1_5 slin1_6
+ slin1_7 slin1_8 slin1_9 slin1_10 slin1_11 slin1_12 slin1_13 slin1_14
+ slin1_15 slin2_0 slin2_1 slin2_2 slin2_3 slin2_4 slin2_5 slin2_6
+ slin2_7 slin2_8 slin2_9 slin2_10 slin2_11 slin2_12 slin2_13 slin2_14
+ slin2_15 mlen mlrst mlso_0 mlso_1 mlso_2 mlso_3 mlso_4
+ mlso_5 mlso_6 mlso_7 mlso_8 mlso_9 mlso_10 mlso_11 mlso_12
+ mlso_13 mlso_14 mlso_15 sleep vddm vddm vddm vss
+ tcam16x16_domains

* MLSO loads, a kit flip-flop input each
XFF0  q0  qn0  vss mlso_0  vctl vctl vss sg13g2_dfrbp_1
XFF1  q1  qn1  vss mlso_1  vctl vctl vss sg13g2_dfrbp_1
XFF2  q2  qn2  vss mlso_2  vctl vctl vss sg13g2_dfrbp_1
XFF3  q3  qn3  vss mlso_3  vctl vctl vss sg13g2_dfrbp_1
XFF4  q4  qn4  vss mlso_4  vctl vctl vss sg13g2_dfrbp_1
XFF5  q5  qn5  vss mlso_5  vctl vctl vss sg13g2_dfrbp_1
XFF6  q6  qn6  vss mlso_6  vctl vctl vss sg13g2_dfrbp_1
XFF7  q7  qn7  vss mlso_7  vctl vctl vss sg13g2_dfrbp_1
XFF8  q8  qn8  vss mlso_8  vctl vctl vss sg13g2_dfrbp_1
XFF9  q9  qn9  vss mlso_9  vctl vctl vss sg13g2_dfrbp_1
XFF10 q10 qn10 vss mlso_10 vctl vctl vss sg13g2_dfrbp_1
XFF11 q11 qn11 vss mlso_11 vctl vctl vss sg13g2_dfrbp_1
XFF12 q12 qn12 vss mlso_12 vctl vctl vss sg13g2_dfrbp_1
XFF13 q13 qn13 vss mlso_13 vctl vctl vss sg13g2_dfrbp_1
XFF14 q14 qn14 vss mlso_14 vctl vctl vss sg13g2_dfrbp_1
XFF15 q15 qn15 vss mlso_15 vctl vctl vss sg13g2_dfrbp_1

* -----------------------------------------------------------------------------
* Run and figures
* -----------------------------------------------------------------------------
* Every cell is set by .ic from build/leakage_ic.spice and held there while
* the operating point is found. Slot 0 starts from the reset state, so power
* is averaged over slots 1 and 2 (10 to 30 ns). The flags of all three slots
* are checked, and every word matches in one of them.
* A cell whose |Q - QB| is below 0.8 VDD when the window opens voids
* power_mw. Newton iteration does not converge with 1024 held nodes, so
* noopiter goes straight to gmin stepping.

.options num_threads=1 noopiter klu
* The step may grow to 100 ps between edges, which took the run from 413 to
* 315 s of CPU and moved power_mw by 0.06% (tree of 52e5e21).
.tran 20p 30n 0 100p

.control
set num_threads=1
set words  = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set digits = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )

save vddm#branch v(vddm) v(mlen) v(xmacro.mloff) v(xmacro.trig_dummy)
foreach w $words
  save v(mlso_{$w})
  foreach d $digits
    save v(xmacro.xw{$w}.d1_{$d}) v(xmacro.xw{$w}.xp{$d}.xd1_qb)
    save v(xmacro.xw{$w}.d2_{$d}) v(xmacro.xw{$w}.xp{$d}.xd2_qb)
  end
end
run

meas tran i_search avg vddm#branch from=10n to=30n
let vsupply  = mean(v(vddm))
let power_mw = -i_search * vsupply * 1e3

* every flag against build/power_flags.spice, read just before MLEN falls
set searches = ( 0 1 2 )
let flags_correct = 0
foreach n $searches
  let t_read = $n * 10n + 9.9n
  foreach w $words
    meas tran flag find v(mlso_{$w}) at=$&t_read
    let right = (flag gt vsupply / 2) eq expect_{$n}_{$w}
    let flags_correct = flags_correct + right
  end
end

* smallest |Q - QB| over all cells, min(a, b) = (a + b - abs(a - b)) / 2
let split = 2 * v(vddm)
foreach w $words
  foreach d $digits
    let next  = abs(v(xmacro.xw{$w}.d1_{$d}) - v(xmacro.xw{$w}.xp{$d}.xd1_qb))
    let split = (split + next - abs(split - next)) / 2
    let next  = abs(v(xmacro.xw{$w}.d2_{$d}) - v(xmacro.xw{$w}.xp{$d}.xd2_qb))
    let split = (split + next - abs(split - next)) / 2
  end
end
meas tran split_start find split at=10n
let min_cell_mv = split_start * 1e3
let floor_mv    = 800 * vsupply

* A failed measure and a missing power_mw void the run.
if min_cell_mv < floor_mv
  echo "cells below 0.8 VDD when the window opens"
  meas tran cell_check when v(vddm)=0
  unlet power_mw
end

* MLOFF's bump as all 17 feeds start, from each MLEN edge until the dummy's
* TRIG reaches a fifth of VDD; the sense bench holds three feeds and reads a
* smaller bump.
* A search whose measure fails leaves v_bump unset, so its count does not
* rise, and mloff_bump_mv is then not printed at all. The window ends at the
* dummy's first rise after that search's MLEN edge.
let mloff_bump_mv = 0
let bumps_read = 0
foreach n 1 2 3
  unlet t_bump_from t_bump_to v_bump
  meas tran t_bump_from when v(mlen)=$&vsupply/2 rise=$n
  meas tran t_bump_to   when v(xmacro.trig_dummy)=0.2*$&vsupply rise=1 td=$&t_bump_from
  meas tran v_bump max v(xmacro.mloff) from=$&t_bump_from to=$&t_bump_to
  let bumps_read = bumps_read + 1 + 0 * v_bump
  let mloff_bump_mv = (mloff_bump_mv + v_bump*1e3 + abs(mloff_bump_mv - v_bump*1e3)) / 2
end
if bumps_read < 3
  echo "MLOFF's bump was not read in every search"
  unlet mloff_bump_mv
end

print power_mw
print flags_correct
print min_cell_mv
print mloff_bump_mv
.endc

.end
