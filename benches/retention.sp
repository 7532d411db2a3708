Wramsa bitcell data-retention voltage from N-curves
* =============================================================================
* retention.sp  Lowest array rail span at which a cell holds
* =============================================================================

.options num_threads=1

* -----------------------------------------------------------------------------
* Cell
* -----------------------------------------------------------------------------
* VQ forces Q with WL low and both bit lines at VSSA. The rails are centred
* in VDD, so that both off devices see the back bias of a sleeping cell.

VDD  vdd_n 0 {vdd}
VDDA vdda  0 {vdd}
VSSA vssa  0 0
VBL  bl    0 0
VBLB blb   0 0
VWL  wl    0 0
VQ   q     0 0

XCELL wl bl blb q vdda vssa vdd_n 0 bitcell

* -----------------------------------------------------------------------------
* Sweeps
* -----------------------------------------------------------------------------
* One N-curve a span, 20 to 400 mV in 5 mV steps, each written to its own
* raw file for tools/hold_margin.tcl. Q is swept from VSS to VDD in 1 mV
* steps, because at ss_cold and ss_hot junction leakage holds a stable
* point up to 0.3 V outside the rails when the span is small.

.csparam supply = {vdd}

.control
set num_threads=1
set filetype=ascii
let span  = 0.020
let index = 0
while span < 0.4005
  let index = index + 1
  let low   = (supply - span) / 2
  let high  = (supply + span) / 2
  alter vdda dc = $&high
  alter vssa dc = $&low
  alter vbl  dc = $&low
  alter vblb dc = $&low
  dc vq 0 $&supply 1m
  write drv_{$&index}.raw v(q) i(vq) v(vdda) v(vssa)
  let span = span + 0.005
end
.endc

.end
