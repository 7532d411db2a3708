Wramsa search race, matched, one-digit-miss and dummy word

* =============================================================================
* race.sp  Match-line race of the sense path, for the datasheet's plots
* =============================================================================

.include sg13g2_stdcell.spice

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------
* The sense bench's schedule and path: key at e1, MLEN at e2, latch at the
* next e0.

.param tedge = 50p
.param te1   = 2.5n
.param te2   = 5.0n
.param te0   = 10.0n

.include $ROOT/benches/sense_path.inc

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------

.options num_threads=1
.csparam vsup = {vdd}
.save v(mlen) v(mlrst) v(mloff) v(sl1_0) v(ml_match) v(trig_match)
+ v(mlso_match) v(ml_miss) v(trig_miss) v(mlso_miss) v(ml_dummy) v(trig_dummy)
.tran 10p 11n

.control
set num_threads=1
run

meas tran t_mlen  when v(mlen)=$&vsup/2 rise=1
meas tran t_mlso  when v(mlso_match)=$&vsup/2 rise=1
meas tran t_trig  when v(trig_match)=0.8*$&vsup rise=1
meas tran t_mloff when v(mloff)=$&vsup/2 rise=1

set filetype=ascii
write race.raw v(mlen) v(mlrst) v(mloff) v(sl1_0) v(ml_match) v(trig_match)
+ v(mlso_match) v(ml_miss) v(trig_miss) v(mlso_miss) v(ml_dummy) v(trig_dummy)

let search_time_ns = (t_mlso - t_mlen)*1e9
let mloff_ns       = (t_mloff - t_mlen)*1e9
let dummy_lag_ps   = (t_mloff - t_trig)*1e12
print search_time_ns mloff_ns dummy_lag_ps
.endc

.end
