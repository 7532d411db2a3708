Wramsa model bench, match-line and dummy-line capacitance

* =============================================================================
* charge.sp  Charge of a forced match-line ramp with the feed off
* =============================================================================
* tools/model.tcl fills in the @...@ fields and reads charge.raw.

@INCLUDES@

* -----------------------------------------------------------------------------
* Supplies and forced lines
* -----------------------------------------------------------------------------
* Both lines are held at ground, then ramped to V_SW in 1 ns.

VDD vdd  0 {vdd}
VSS vss  0 0
VBL vbl  0 {vdd}
VMW ml_w 0 pwl(0 0 0.2n 0 1.2n {vsw})
VMD ml_d 0 pwl(0 0 0.2n 0 1.2n {vsw})

* -----------------------------------------------------------------------------
* Lines under test
* -----------------------------------------------------------------------------
* The key is digit i = i mod 2, MLEN_B is high and MLRST low.

* matched word
XW
+ vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss
+ vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd
+ vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss
+ vdd vss vss ml_w g_w trig_w mlso_w vdd vss
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vss word_sense

* dummy word, its MLOFF loaded by its own feed only
XD
+ vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss
+ vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd
+ vdd vss vdd ml_d trig_d mloff_d vdd vss dummy_sense

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------

.options num_threads=1

.control
set num_threads=1
tran 2p 1.4n
set filetype=ascii
write charge.raw v(ml_w) v(ml_d) i(vmw) i(vmd)
.endc

.end
