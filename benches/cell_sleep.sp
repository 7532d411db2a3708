Wramsa bitcell leakage by device at trial sleep rails
* =============================================================================
* cell_sleep.sp  One cell's device currents at trial sleep rails
* =============================================================================

.options num_threads=1

* -----------------------------------------------------------------------------
* Trial levels
* -----------------------------------------------------------------------------
* The idle point is the awake cell with both bit lines precharged. The first
* point is the balance of the leakage bench at ff_hot with 1 um clamps at
* L 0.13 um (VDDA 1054 mV, VSSA 252 mV), where the floating bit lines sit at
* 80 mV and the word lines at 48 mV. The sized point is the balance of the
* switch as drawn, with the word lines clamped (VDDA 1067 mV, VSSA 463 mV,
* bit lines at 56 mV, word lines at 0 V).

.csparam idle_vdda  = {vdd}
.csparam idle_vssa  = 0
.csparam idle_bl    = {vdd}
.csparam idle_wl    = 0
.csparam first_vdda = 1.054
.csparam first_vssa = 0.252
.csparam sized_vdda = 1.067
.csparam sized_vssa = 0.463
.csparam sleep_bl   = 0.080
.csparam sleep_wl   = 0.048
.csparam sized_bl   = 0.056
.csparam sized_wl   = 0

* -----------------------------------------------------------------------------
* Cell
* -----------------------------------------------------------------------------
* Q is stored low, so MP1, MN2 and MA2 are the off devices and MN1 and MP2
* carry their current to the rails.

VDD  vdd_n  0 {vdd}
VDDA vdda   0 {vdd}
VSSA vssa   0 0
VBL  bl     0 {vdd}
VBLB blb    0 {vdd}
VWL  wl     0 0

XCELL wl bl blb q vdda vssa vdd_n 0 bitcell
.nodeset v(q)=0 v(xcell.qb)={vdd}

* -----------------------------------------------------------------------------
* Points and figures
* -----------------------------------------------------------------------------
* Device currents are the PSP drain currents, taken as magnitudes. A point
* whose Q is not the lower node by at least 0.8 of its rails voids the run.

.control
set num_threads=1
set points = ( idle first sized )

foreach index 1 2 3
  set point = $points[$index]
  if $index = 1
    alter vdda dc = $&idle_vdda
    alter vssa dc = $&idle_vssa
    alter vbl  dc = $&idle_bl
    alter vblb dc = $&idle_bl
    alter vwl  dc = $&idle_wl
  end
  if $index = 2
    alter vdda dc = $&first_vdda
    alter vssa dc = $&first_vssa
    alter vbl  dc = $&sleep_bl
    alter vblb dc = $&sleep_bl
    alter vwl  dc = $&sleep_wl
  end
  if $index = 3
    alter vdda dc = $&sized_vdda
    alter vssa dc = $&sized_vssa
    alter vbl  dc = $&sized_bl
    alter vblb dc = $&sized_bl
    alter vwl  dc = $&sized_wl
  end
  op

  let split = v(xcell.qb) - v(q)
  let floor = 0.8 * (v(vdda) - v(vssa))
  if split < floor
    echo "$point: Q is not held low"
    quit 1
  end

  let {$point}_rails_mv       = (v(vdda) - v(vssa)) * 1e3
  let {$point}_vdda_na        = -vdda#branch * 1e9
  let {$point}_vssa_na        = vssa#branch * 1e9
  let {$point}_bit_lines_na   = (vbl#branch + vblb#branch) * 1e9
  * The cell is the drawn bitcell as Magic extracted it, whose devices are
  * named X0 to X5. Read from the extracted netlist: X5 is XMP1 (VDDA, QB,
  * Q), X1 XMP2, X0 XMN1 (VSSA, QB, Q), X3 XMN2, X2 XMA1 (Q, WL, BL) and X4
  * XMA2. make check-extracted fails when a run's bitcell no longer has them.
  let {$point}_pu_off_na      = abs(@n.xcell.x5.nsg13_lv_pmos[ids]) * 1e9
  let {$point}_pu_on_na       = abs(@n.xcell.x1.nsg13_lv_pmos[ids]) * 1e9
  let {$point}_pd_on_na       = abs(@n.xcell.x0.nsg13_lv_nmos[ids]) * 1e9
  let {$point}_pd_off_na      = abs(@n.xcell.x3.nsg13_lv_nmos[ids]) * 1e9
  let {$point}_access_low_na  = abs(@n.xcell.x2.nsg13_lv_nmos[ids]) * 1e9
  let {$point}_access_high_na = abs(@n.xcell.x4.nsg13_lv_nmos[ids]) * 1e9
  print {$point}_rails_mv {$point}_vdda_na {$point}_vssa_na {$point}_bit_lines_na
  print {$point}_pu_off_na {$point}_pu_on_na {$point}_pd_on_na {$point}_pd_off_na
  print {$point}_access_low_na {$point}_access_high_na
end
.endc

.end
