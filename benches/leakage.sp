Wramsa standby and idle leakage bench
* =============================================================================
* leakage.sp  Macro current in sleep and in idle, by power domain
* =============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/tcam16x16.spice
.include $ROOT/build/leakage_ic.spice
.include $ROOT/build/leakage_bias.spice
.include $ROOT/build/sleep_hold.spice

* Direct Newton never converges on the idle operating point, and each
* iteration costs about 0.8 s with 1024 .ic nodes, so noopiter goes straight
* to gmin stepping. The KLU solver halves the run. At the cold corners the
* sleeping macro's nodes sit behind femtoampere devices, and its operating
* point does not converge without a shunt on every node. A 10 TOhm shunt
* adds at most 0.13 pA a node, 0.14 nA over the cells' 1024 nodes, which
* matters only at the cold corners, where the macro draws 1 nA or less.
.options num_threads=1 noopiter klu rshunt=1e13

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* The macro is taken by domain, one source a domain, all at VDD. The
* controller's buffers have their own supply.

VON  vdd_on    0 {vdd}
VARR vdd_array 0 {vdd}
VDRV vdd_drive 0 {vdd}
VSS  vss       0 0
VCTL vctl      0 {vdd}

* The DC sweep sees the sleep levels, SLEEP high and every search line low.
* The transient idles until 4.5 ns and then goes to sleep.
VSLEEP sleep_s 0 dc {vdd} pwl(0 0 5n 0 5.1n {vdd})

* -----------------------------------------------------------------------------
* Idle controller levels
* -----------------------------------------------------------------------------
* Idle is the reset state: WL low, WE low (precharge on), MLRST high, MLEN
* low. In sleep the controller keeps the same levels with every SL low. The
* idle run holds a key that alternates 0 and 1 by digit, the sleep run every
* search line low. The levels are static, so one buffer may feed several pins.

VKEY key_s 0 dc 0 pwl(0 {vdd} 4.5n {vdd} 4.6n 0)

XBWL   wl_idle   vss     vctl vss sg13g2_buf_1
XBWE   we_idle   vss     vctl vss sg13g2_buf_1
XBDATA data_idle vss     vctl vss sg13g2_buf_1
XBKEY1 key_high  key_s   vctl vss sg13g2_buf_1
XBKEY0 key_low   vss     vctl vss sg13g2_buf_1
XBEN   mlen_idle vss     vctl vss sg13g2_buf_1
XBRST  rst_idle  vctl    vctl vss sg13g2_buf_1
XBSLP  sleep     sleep_s vctl vss sg13g2_buf_1

* -----------------------------------------------------------------------------
* Macro
* -----------------------------------------------------------------------------
* Even digits get key 0 (SLIN1 high), odd digits key 1 (SLIN2 high).

XMACRO
+ wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle
+ wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle
+ we_idle
+ data_idle data_idle data_idle data_idle data_idle data_idle data_idle data_idle
+ data_idle data_idle data_idle data_idle data_idle data_idle data_idle data_idle
+ data_idle data_idle data_idle data_idle data_idle data_idle data_idle data_idle
+ data_idle data_idle data_idle data_idle data_idle data_idle data_idle data_idle
+ key_high key_low key_high key_low key_high key_low key_high key_low
+ key_high key_low key_high key_low key_high key_low key_high key_low
+ key_low key_high key_low key_high key_low key_high key_low key_high
+ key_low key_high key_low key_high key_low key_high key_low key_high
+ mlen_idle rst_idle
+ mlso_0 mlso_1 mlso_2 mlso_3 mlso_4 mlso_5 mlso_6 mlso_7
+ mlso_8 mlso_9 mlso_10 mlso_11 mlso_12 mlso_13 mlso_14 mlso_15
+ sleep vdd_on vdd_array vdd_drive vss tcam16x16_domains

* -----------------------------------------------------------------------------
* Cell state and sleep rails
* -----------------------------------------------------------------------------
* The pull sources of build/leakage_bias.spice, faded out by hold, pick each
* cell's state for the DC sweep. A nodeset picks none, because gmin stepping
* starts every cell at its symmetric point. In the transient they are off,
* and the .ic file holds the cells instead.
*
* From 5.2 to 30.5 ns the transient holds VDDA, VSSA, VDDP and every word
* line at its level of the DC balance point, through the 1 kOhm holds of
* build/sleep_hold.spice faded in and out as rails_s^3. The hold
* stands in for the hundreds of nanoseconds (ff_hot) to milliseconds (cold)
* in which leakage alone brings them there. The rails' drift over the window
* after it shows that the levels are the balance.

.param cell_hold=200u
VHOLD  hold    0 dc 1 pwl(0 0 1n 0)
VRAILS rails_s 0 dc 0 pwl(0 0 5.2n 0 5.7n 1 30n 1 30.5n 0)

* -----------------------------------------------------------------------------
* Runs and figures
* -----------------------------------------------------------------------------
* The standby current is the supply current of the balance point, the end of
* a DC sweep of hold from 1 to 0 with SLEEP high. There every node has
* settled, the rails sit where the switches and clamps carry exactly what
* the cells and drivers leak, and nothing drifts. The idle current is
* averaged over 2 to 4 ns of the transient. A cell that left its state, or
* whose |Q - QB| is below 0.8 of its rails (VDD in idle, VDDA - VSSA in
* sleep), voids the figures of its run.

.control
set num_threads=1
set words  = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set digits = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )

* -------------------------------------------------------------------------
* Sleep balance
* -------------------------------------------------------------------------

save von#branch varr#branch vdrv#branch v(hold) v(vctl)
save v(xmacro.vdda) v(xmacro.vssa) v(xmacro.vddp)
foreach w $words
  save v(xmacro.wl_{$w})
end
foreach w $words
  foreach d $digits
    save v(xmacro.xw{$w}.d1_{$d}) v(xmacro.xw{$w}.xp{$d}.xd1_qb)
    save v(xmacro.xw{$w}.d2_{$d}) v(xmacro.xw{$w}.xp{$d}.xd2_qb)
  end
end
dc vhold 1 0 -0.1
let last = length(v(hold)) - 1
let standby_on_ua    = -von#branch[last] * 1e6
let standby_array_ua = -varr#branch[last] * 1e6
let standby_drive_ua = -vdrv#branch[last] * 1e6
let standby_ua       = standby_on_ua + standby_array_ua + standby_drive_ua
let vdda_balance     = v(xmacro.vdda)[last]
let vssa_balance     = v(xmacro.vssa)[last]
let vddp_balance     = v(xmacro.vddp)[last]

* smallest Q - QB over all cells, signed by the stored pattern (digit i of
* word w holds (w + i) mod 3) so that a flipped cell reads negative, with
* min(a, b) = (a + b - abs(a - b)) / 2
let split = 2 * v(vctl)
foreach w $words
  foreach d $digits
    let digit = ($w + $d) - 3 * floor(($w + $d) / 3)
    let sign1 = 2 * (digit eq 1) - 1
    let sign2 = 2 * (digit eq 0) - 1
    let next  = sign1 * (v(xmacro.xw{$w}.d1_{$d}) - v(xmacro.xw{$w}.xp{$d}.xd1_qb))
    let split = (split + next - abs(split - next)) / 2
    let next  = sign2 * (v(xmacro.xw{$w}.d2_{$d}) - v(xmacro.xw{$w}.xp{$d}.xd2_qb))
    let split = (split + next - abs(split - next)) / 2
  end
end
let balance_min_cell_mv = split[last] * 1e3
let balance_floor_mv    = 800 * (vdda_balance - vssa_balance)
set standby = ( $&standby_ua $&standby_on_ua $&standby_array_ua $&standby_drive_ua )
if balance_min_cell_mv < balance_floor_mv
  echo "balance: cells below 0.8 (VDDA - VSSA) or flipped"
  set standby = ( )
end
set balance = ( $&vdda_balance $&vssa_balance $&vddp_balance $&balance_min_cell_mv )

* -------------------------------------------------------------------------
* Idle, then sleep from the balance levels
* -------------------------------------------------------------------------

* A source's dc value sets the transient's operating point, so each is put
* back to the level that its waveform starts from.
alter vsleep dc = 0
let key_level = v(vctl)[last]
alter vkey dc = $&key_level
alter vhold dc = 0
foreach net vdda vssa vddp
  let level = v(xmacro.{$net})[last]
  alter vhold_{$net} dc = $&level
end
foreach w $words
  let level = v(xmacro.wl_{$w})[last]
  alter vhold_wl_{$w} dc = $&level
end
tran 20p 50n 0 1n
meas tran i_on    avg von#branch  from=2n to=4n
meas tran i_array avg varr#branch from=2n to=4n
meas tran i_drive avg vdrv#branch from=2n to=4n
let idle_on_ua    = -i_on * 1e6
let idle_array_ua = -i_array * 1e6
let idle_drive_ua = -i_drive * 1e6
let idle_ua       = idle_on_ua + idle_array_ua + idle_drive_ua

meas tran vdda_open  find v(xmacro.vdda) at=32n
meas tran vdda_close find v(xmacro.vdda) at=49.8n
meas tran vssa_open  find v(xmacro.vssa) at=32n
meas tran vssa_close find v(xmacro.vssa) at=49.8n
meas tran vddp_open  find v(xmacro.vddp) at=32n
meas tran vddp_close find v(xmacro.vddp) at=49.8n
let vdda_drift_mv = (vdda_close - vdda_open) * 1e3
let vssa_drift_mv = (vssa_close - vssa_open) * 1e3
let vddp_drift_mv = (vddp_close - vddp_open) * 1e3

* Larger absolute drift of the array rails, max(a, b) = (a + b + abs(a - b)) / 2.
* VDDP carries only the drivers' leakage (nanoamperes at tt), and it moves
* by tens of millivolts over the window at tt and cold while the drivers'
* inner nodes behind off devices relax, so its drift is printed apart.
let drift_a = abs(vdda_drift_mv)
let drift_s = abs(vssa_drift_mv)
let rail_drift_mv = (drift_a + drift_s + abs(drift_a - drift_s)) / 2

let split = 2 * v(vctl)
foreach w $words
  foreach d $digits
    let digit = ($w + $d) - 3 * floor(($w + $d) / 3)
    let sign1 = 2 * (digit eq 1) - 1
    let sign2 = 2 * (digit eq 0) - 1
    let next  = sign1 * (v(xmacro.xw{$w}.d1_{$d}) - v(xmacro.xw{$w}.xp{$d}.xd1_qb))
    let split = (split + next - abs(split - next)) / 2
    let next  = sign2 * (v(xmacro.xw{$w}.d2_{$d}) - v(xmacro.xw{$w}.xp{$d}.xd2_qb))
    let split = (split + next - abs(split - next)) / 2
  end
end
meas tran idle_split  find split at=2n
meas tran sleep_split find split at=49.8n
let idle_min_cell_mv  = idle_split * 1e3
let sleep_min_cell_mv = sleep_split * 1e3
if idle_min_cell_mv < 800 * mean(v(vctl))
  echo "idle: cells below 0.8 VDD or flipped"
  unlet idle_ua
end
if sleep_min_cell_mv < 800 * (vdda_close - vssa_close)
  echo "sleep: cells below 0.8 (VDDA - VSSA) or flipped at the end of the window"
  unlet sleep_min_cell_mv
end

* -------------------------------------------------------------------------
* Figures
* -------------------------------------------------------------------------
* A missing figure voids the run.

if $#standby = 0
  echo "standby figures void"
  print standby_ua
else
  let standby_ua       = $standby[1]
  let standby_on_ua    = $standby[2]
  let standby_array_ua = $standby[3]
  let standby_drive_ua = $standby[4]
  print standby_ua standby_on_ua standby_array_ua standby_drive_ua
end
let vdda_mv             = $balance[1] * 1e3
let vssa_mv             = $balance[2] * 1e3
let vddp_mv             = $balance[3] * 1e3
let array_rails_mv      = vdda_mv - vssa_mv
let balance_min_cell_mv = $balance[4]
print vdda_mv vssa_mv vddp_mv array_rails_mv balance_min_cell_mv
print vdda_drift_mv vssa_drift_mv vddp_drift_mv rail_drift_mv sleep_min_cell_mv
print idle_ua idle_on_ua idle_array_ua idle_drive_ua idle_min_cell_mv
.endc

.end
