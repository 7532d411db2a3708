Wramsa sense path, matched, one-digit-miss and dummy word

* =============================================================================
* sense.sp  Search timing, trigger margin and miss-word energy
* =============================================================================

.include sg13g2_stdcell.spice

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------
* 400 MHz controller, four edges a search, e0 at 0 ns. XMATCH stores digit
* i as i mod 2 and XMISS differs in digit 0. The key at e1 has digit 0 at 0,
* so XMATCH matches and XMISS misses one digit. Before e1 the key digit is 1,
* which XMISS matches.

.param tedge = 50p
.param te1   = 2.5n
.param te2   = 5.0n
.param te0   = 10.0n

.include $ROOT/benches/sense_path.inc

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------

* The KLU solver took one ss_cold mismatch sample from 47 to 18 s of CPU,
* every printed figure the same to six digits but v_miss, which moved by a
* part in five million (sample 1 of the clean-clone CI run of 8efc9c3).
* With KLU the operating point of the DC sweep at sf_cold failed, gmin and
* source stepping each giving up (clean-clone CI run of 412518c); with the
* DC iteration limit at 1000 instead of 100 it converges by dynamic gmin
* stepping, and the miss headroom at sf_cold reads 307.7191 mV, as without
* KLU.
.options num_threads=1 klu itl1=1000
.csparam vsup = {vdd}
.save v(mlen) v(mloff) v(ml_match) v(trig_match) v(mlso_match) v(ml_miss)
+ v(trig_miss) v(g_miss) v(trig_dummy) i(vmis) i(vmat)
* The step may grow to 50 ps between edges. At ss_hot that moved the search
* time by 0.4 ps and cut the transient by a sixth (tree of 52e5e21); at
* 100 ps it moved by 7 ps.
.tran 20p 11n 0 50p

.control
set num_threads=1
run

* search, energy from e0 to the next e0
meas tran t_mlen   when v(mlen)=$&vsup/2 rise=1
meas tran t_mlso   when v(mlso_match)=$&vsup/2 rise=1
meas tran t_trig   when v(trig_match)=0.8*$&vsup rise=1
meas tran t_mloff  when v(mloff)=$&vsup/2 rise=1
meas tran q_miss   integ i(vmis) from=0 to=10n
meas tran i_match  min i(vmat) from=$&t_mlen to=$&t_mloff
let t_latch = t_mlen + 5n
meas tran v_match  find v(trig_match) at=$&t_latch
meas tran v_miss   find v(trig_miss) at=$&t_latch
meas tran v_plat   max v(ml_miss) from=$&t_mlen to=$&t_mloff
* MLOFF's bump as the feeds start: 17 MPO gates couple the rising FA nodes
* into MLOFF, which mloff_driver holds low, until the dummy's TRIG reaches
* a fifth of VDD, below any threshold of the driver's input stage.
meas tran t_dummy  when v(trig_dummy)=0.2*$&vsup rise=1
meas tran v_bump   max v(mloff) from=$&t_mlen to=$&t_dummy

set filetype=ascii
write sense.raw v(trig_match) v(trig_miss) v(mloff)

* static switching point of the miss word
* G falls steeply as ML crosses V_SW, and steps of 2 uA read V_SW 5 mV
* high against 1 uA and 0.5 uA (a mismatch sample at ss_cold).
dc iprb 0 400u 1u
let vhalf = vsup/2
meas dc v_sw find v(ml_miss) when v(g_miss)=$&vhalf fall=1
setplot tran1

let search_time_ns   = (t_mlso - t_mlen)*1e9
let energy_miss_fj   = -q_miss*vsup*1e15
let trig_latch_mv    = (v_match - v_miss)*1e3
let miss_headroom_mv = (dc1.v_sw - v_plat)*1e3
let dummy_lag_ps     = (t_mloff - t_trig)*1e12
print search_time_ns energy_miss_fj trig_latch_mv miss_headroom_mv dummy_lag_ps
let feed_peak_ua = -i_match*1e6
let mloff_bump_mv = v_bump*1e3
print feed_peak_ua mloff_bump_mv
.endc

.end
