Wramsa model bench, switching point, start current, leakage and leg

* =============================================================================
* dc.sp  Static parameters of the model from one match-line sweep
* =============================================================================
* tools/model.tcl fills in the @...@ fields and reads dc.raw.

@INCLUDES@

* -----------------------------------------------------------------------------
* Supplies and swept match line
* -----------------------------------------------------------------------------
* The three lines share one sweep through their own ammeters.

VDD  vdd     0 {vdd}
VSS  vss     0 0
VBL  vbl     0 {vdd}
VSWP swp     0 0
VLK  swp ml_leak 0
VLG  swp ml_leg  0
VST  swp ml_feed 0

* -----------------------------------------------------------------------------
* Words
* -----------------------------------------------------------------------------
* The key is digit i = i mod 2 on every word that has one.

* matched, feed off: inverter switching point and leakage of 32 off legs
XLEAK
+ vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss
+ vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd
+ vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss
+ vdd vss vss ml_leak g_leak trig_leak mlso_leak vdd vss
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vss word_sense

* digit 0 mismatched, feed off: one conducting leg beside the same leakage
XLEG
+ vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss
+ vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd
+ vdd vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd
+ vss vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss
+ vdd vss vss ml_leg g_leg trig_leg mlso_leg vdd vss
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vss word_sense

* feed on, search lines and cells low so that no leg conducts
XFEED
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss ml_feed g_feed trig_feed mlso_feed vdd vss
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vss word_sense

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------

.options num_threads=1

.control
set num_threads=1
dc vswp 0 @VDD@ 1m
set filetype=ascii
write dc.raw v(g_leak) i(vlk) i(vlg) i(vst)
.endc

.end
