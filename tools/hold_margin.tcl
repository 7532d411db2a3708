# =============================================================================
# hold_margin.tcl  Cell hold margin and retention voltage from N-curves
# =============================================================================
# Usage: tclsh tools/hold_margin.tcl margin FILE
#        tclsh tools/hold_margin.tcl drv FILE ...
#
# Each FILE is an ASCII ngspice raw file of one DC sweep of a source that
# forces Q with WL low, holding v(q), the source's current i(vq) and the
# rails v(vdda) and v(vssa). Traces are found by name.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] margin.tcl]

namespace eval hold_margin {
    # the sweep must reach this far past each rail
    variable reach 0.02
}

# -----------------------------------------------------------------------------
# N-curve
# -----------------------------------------------------------------------------

# Voltages where the current changes sign, interpolated. Samples that are
# exactly zero are stepped over, so a zero sample between two of opposite
# sign gives one crossing.
proc hold_margin::crossings {voltages currents} {
    set found {}
    set last_v {}
    set last_i {}
    foreach v $voltages i $currents {
        if {$i == 0} {
            continue
        }
        if {$last_i ne {} && ($i > 0) != ($last_i > 0)} {
            lappend found [expr {$last_v - $last_i * ($v - $last_v) / ($i - $last_i)}]
        }
        set last_v $v
        set last_i $i
    }
    return $found
}

proc hold_margin::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Returns a dict: vdda, vssa, crossings and margin (V). The margin is the
# smaller distance from the metastable crossing to either stable one, and
# zero when the cell has a single stable point. A stable point may lie
# outside the rails, where junction leakage holds a node of a cell whose
# devices barely conduct (ss_cold and ss_hot at spans under 0.3 V).
proc hold_margin::measure {raw} {
    variable reach
    set voltages [margin::trace $raw v(q)]
    set currents [margin::trace $raw i(vq)]
    set vdda [mean [margin::trace $raw v(vdda)]]
    set vssa [mean [margin::trace $raw v(vssa)]]
    if {$vdda <= $vssa} {
        error "VDDA ([format %.3f $vdda] V) is not above VSSA ([format %.3f $vssa] V)"
    }

    set previous -Inf
    foreach v $voltages {
        if {$v <= $previous} {
            error "v(q) does not rise along the sweep"
        }
        set previous $v
    }
    if {[lindex $voltages 0] > $vssa - $reach || [lindex $voltages end] < $vdda + $reach} {
        error [format "the sweep of Q (%.3f to %.3f V) does not reach %.0f mV past both rails (%.3f and %.3f V)" \
            [lindex $voltages 0] [lindex $voltages end] [expr {1e3 * $reach}] $vssa $vdda]
    }

    set found [crossings $voltages $currents]
    switch -- [llength $found] {
        1 {
            set margin 0.0
        }
        3 {
            lassign $found low middle high
            set margin [expr {min($middle - $low, $high - $middle)}]
        }
        default {
            error "[llength $found] zero crossings of i(vq), an N-curve has 3, or 1 with one stable point"
        }
    }
    return [dict create vdda $vdda vssa $vssa crossings $found margin $margin]
}

# -----------------------------------------------------------------------------
# Retention voltage
# -----------------------------------------------------------------------------

# The smallest swept VDDA - VSSA at which the cell, and the cell at every
# larger span, still has two stable points. Returns a dict: drv (V) and
# step, the gap to the next smaller span, at which the cell has one. Where
# the cell holds at every span, drv is the smallest span, a bound from
# above, and step is 0.
proc hold_margin::retention {results} {
    if {[llength $results] < 2} {
        error "the retention voltage needs at least two sweeps"
    }
    set points {}
    foreach result $results {
        lappend points [list [expr {[dict get $result vdda] - [dict get $result vssa]}] \
            [dict get $result margin]]
    }
    set points [lsort -real -index 0 $points]
    set drv {}
    set below {}
    for {set k [expr {[llength $points] - 1}]} {$k >= 0} {incr k -1} {
        lassign [lindex $points $k] span margin
        if {$margin <= 0} {
            set below $span
            break
        }
        set drv $span
    }
    if {$drv eq {}} {
        error "the cell has one stable point at the largest span"
    }
    if {$below eq {}} {
        return [dict create drv $drv step 0.0]
    }
    return [dict create drv $drv step [expr {$drv - $below}]]
}

# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

proc hold_margin::main {arguments} {
    set usage "usage: tclsh tools/hold_margin.tcl margin FILE | drv FILE ..."
    set mode [lindex $arguments 0]
    set files [lrange $arguments 1 end]
    if {!(($mode eq "margin" && [llength $files] == 1) || ($mode eq "drv" && [llength $files] >= 1))} {
        puts stderr $usage
        return 2
    }
    if {[catch {
        set results {}
        foreach file $files {
            if {[catch {measure [margin::read_raw $file]} result]} {
                error "$file: $result"
            }
            lappend results $result
        }
        if {$mode eq "drv"} {
            set found [retention $results]
        }
    } message]} {
        puts stderr "hold_margin: $message"
        return 1
    }
    if {$mode eq "margin"} {
        set result [lindex $results 0]
        lassign [dict get $result crossings] low middle high
        puts [format "hold_margin_mv = %.2f" [expr {1e3 * [dict get $result margin]}]]
        if {$middle ne {}} {
            puts [format "hold_low_mv = %.2f" [expr {1e3 * ($middle - $low)}]]
            puts [format "hold_high_mv = %.2f" [expr {1e3 * ($high - $middle)}]]
        }
    } else {
        puts [format "drv_mv = %.1f" [expr {1e3 * [dict get $found drv]}]]
        puts [format "drv_step_mv = %.1f" [expr {1e3 * [dict get $found step]}]]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [hold_margin::main $::argv]
}
