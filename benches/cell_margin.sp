Wramsa bitcell hold margin at the sleep rails
* =============================================================================
* cell_margin.sp  N-curve hold margin of one cell at the sleep rails
* =============================================================================

.options num_threads=1

* -----------------------------------------------------------------------------
* Rails
* -----------------------------------------------------------------------------
* The balance of the sleep bench at ff_hot, the corner of the mismatch run,
* on nominal devices. The goals hold_rails_vdda_offset_mv and
* hold_rails_vssa_offset_mv hold that balance within 5 mV of these levels,
* so a change that moves it fails until they are renewed.

.param sleep_vdda = 1.0668
.param sleep_vssa = 0.4633

* -----------------------------------------------------------------------------
* Cell
* -----------------------------------------------------------------------------
* VQ forces Q with WL low and both bit lines at VSSA.

VDD  vdd_n 0 {vdd}
VDDA vdda  0 {sleep_vdda}
VSSA vssa  0 {sleep_vssa}
VBL  bl    0 {sleep_vssa}
VBLB blb   0 {sleep_vssa}
VWL  wl    0 0
VQ   q     0 0

XCELL wl bl blb q vdda vssa vdd_n 0 bitcell

* -----------------------------------------------------------------------------
* Sweep
* -----------------------------------------------------------------------------
* Q from VSS to VDD in 1 mV steps, written for tools/hold_margin.tcl.

.csparam supply = {vdd}

.control
set num_threads=1
set filetype=ascii
dc vq 0 $&supply 1m
write ncurve.raw v(q) i(vq) v(vdda) v(vssa)
.endc

.end
