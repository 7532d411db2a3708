Wramsa standby leakage bench
* =============================================================================
* leakage.sp  Idle macro current with every cell written
* =============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/tcam16x16.spice
.include $ROOT/build/leakage_ic.spice

* Direct Newton never converges on this operating point, and each iteration
* costs about 0.8 s with 1024 .ic nodes, so noopiter goes straight to gmin
* stepping and halves the run. The KLU solver took the ff_hot run from 106 s
* to 55 s of CPU with the same current.
.options num_threads=1 noopiter klu

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Only VDDM is measured. The controller's buffers have their own supply.
* The macro net is VDDM, never VDD, for the reason given in tcam16x16.spice.

VDDM VDDM 0 {vdd}
VSS  VSS  0 0
VCTL VCTL 0 {vdd}

* -----------------------------------------------------------------------------
* Idle controller levels
* -----------------------------------------------------------------------------
* Idle is the reset state: WL low, WE low (precharge on), MLRST high, MLEN
* low. The search lines hold a key that alternates 0 and 1 by digit. The
* levels are static, so one buffer may feed several pins.

XBWL   WL_IDLE   VSS  VCTL VSS sg13g2_buf_1
XBWE   WE_IDLE   VSS  VCTL VSS sg13g2_buf_1
XBDATA DATA_IDLE VSS  VCTL VSS sg13g2_buf_1
XBKEY1 KEY_HIGH  VCTL VCTL VSS sg13g2_buf_1
XBKEY0 KEY_LOW   VSS  VCTL VSS sg13g2_buf_1
XBEN   MLEN_IDLE VSS  VCTL VSS sg13g2_buf_1
XBRST  RST_IDLE  VCTL VCTL VSS sg13g2_buf_1

* -----------------------------------------------------------------------------
* Macro
* -----------------------------------------------------------------------------
* Even digits get key 0 (SLIN1 high), odd digits key 1 (SLIN2 high).

XMACRO
+ WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE
+ WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE
+ WE_IDLE
+ DATA_IDLE DATA_IDLE DATA_IDLE DATA_IDLE DATA_IDLE DATA_IDLE DATA_IDLE DATA_IDLE
+ DATA_IDLE DATA_IDLE DATA_IDLE DATA_IDLE DATA_IDLE DATA_IDLE DATA_IDLE DATA_IDLE
+ DATA_IDLE DATA_IDLE DATA_IDLE DATA_IDLE DATA_IDLE DATA_IDLE DATA_IDLE DATA_IDLE
+ DATA_IDLE DATA_IDLE DATA_IDLE DATA_IDLE DATA_IDLE DATA_IDLE DATA_IDLE DATA_IDLE
+ KEY_HIGH KEY_LOW KEY_HIGH KEY_LOW KEY_HIGH KEY_LOW KEY_HIGH KEY_LOW
+ KEY_HIGH KEY_LOW KEY_HIGH KEY_LOW KEY_HIGH KEY_LOW KEY_HIGH KEY_LOW
+ KEY_LOW KEY_HIGH KEY_LOW KEY_HIGH KEY_LOW KEY_HIGH KEY_LOW KEY_HIGH
+ KEY_LOW KEY_HIGH KEY_LOW KEY_HIGH KEY_LOW KEY_HIGH KEY_LOW KEY_HIGH
+ MLEN_IDLE RST_IDLE
+ MLSO_0 MLSO_1 MLSO_2 MLSO_3 MLSO_4 MLSO_5 MLSO_6 MLSO_7
+ MLSO_8 MLSO_9 MLSO_10 MLSO_11 MLSO_12 MLSO_13 MLSO_14 MLSO_15
+ VDDM VSS tcam16x16

* -----------------------------------------------------------------------------
* Run and figures
* -----------------------------------------------------------------------------
* Every cell is set by .ic from build/leakage_ic.spice and held there while
* the operating point is found. The transient must not start from uic,
* because nodes behind off devices (sense amplifier F and FA, write driver
* stacks) then take hundreds of ns to relax and read as several times the
* real leakage. The current is averaged over the last 2 ns, and |Q - QB| of
* every cell is read where that window opens. A cell below 0.8 VDD voids
* standby_ua.

.control
set num_threads=1
set words  = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set digits = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )

save vddm#branch v(vddm)
foreach w $words
  foreach d $digits
    save v(xmacro.xw{$w}.d1_{$d}) v(xmacro.xw{$w}.xd1_{$d}.qb)
    save v(xmacro.xw{$w}.d2_{$d}) v(xmacro.xw{$w}.xd2_{$d}.qb)
  end
end

tran 20p 4n

meas tran i_idle avg vddm#branch from=2n to=4n
let standby_ua = -i_idle * 1e6

* smallest |Q - QB| over all cells, min(a, b) = (a + b - abs(a - b)) / 2
let split = 2 * v(vddm)
foreach w $words
  foreach d $digits
    let next  = abs(v(xmacro.xw{$w}.d1_{$d}) - v(xmacro.xw{$w}.xd1_{$d}.qb))
    let split = (split + next - abs(split - next)) / 2
    let next  = abs(v(xmacro.xw{$w}.d2_{$d}) - v(xmacro.xw{$w}.xd2_{$d}.qb))
    let split = (split + next - abs(split - next)) / 2
  end
end
meas tran split_start find split at=2n
let min_cell_mv = split_start * 1e3
let floor_mv    = 800 * mean(v(vddm))

* A failed measure and a missing standby_ua void the run.
if min_cell_mv < floor_mv
  echo "cells below 0.8 VDD when the window opens"
  meas tran cell_check when v(vddm)=0
  unlet standby_ua
end

print standby_ua
print min_cell_mv
.endc

.end
