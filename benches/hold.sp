Wramsa sense path held in search for 1 us, matched and one-digit-miss word

* =============================================================================
* hold.sp  Both flags after MLEN is held for 1 us
* =============================================================================

.include sg13g2_stdcell.spice

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------
* As the sense bench, but MLEN stays high for 1 us, as a stopped clock or a
* slow test clock would hold it.

.param tedge = 50p
.param te1   = 2.5n
.param te2   = 5.0n
.param te0   = 1005n

.include $ROOT/benches/sense_path.inc

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------
* The step may grow to 5 ns between edges. Breakpoints at the source corners
* and the truncation error bring it back down for the search itself.

.options num_threads=1
.csparam vsup = {vdd}
.csparam tend = {te0}
.save v(mlen) v(trig_match) v(trig_miss) v(mlso_match) v(mlso_miss) v(ml_match)
.tran 20p 1005n 0 5n

.control
set num_threads=1
run

meas tran v_mlso_match find v(mlso_match) at=$&tend
meas tran v_mlso_miss  find v(mlso_miss)  at=$&tend
meas tran v_trig_match find v(trig_match) at=$&tend
meas tran v_trig_miss  find v(trig_miss)  at=$&tend
meas tran v_ml_match   find v(ml_match)   at=$&tend
meas tran max_trig_miss max v(trig_miss) from=6n to=$&tend

* a flag is right when MLSO is within 10% of its rail at the end of MLEN
let match_right = v_mlso_match gt 0.9*vsup
let miss_right  = v_mlso_miss lt 0.1*vsup
let hold_correct = match_right + miss_right
let trig_match_end_mv = v_trig_match*1e3
let trig_miss_max_mv  = max_trig_miss*1e3
let ml_match_end_mv   = v_ml_match*1e3
print hold_correct trig_match_end_mv trig_miss_max_mv ml_match_end_mv
.endc

.end
