# =============================================================================
# model.test  tcltest cases for the measurements of tools/model.tcl
# =============================================================================
# Run with: tclsh tests/model.test
# The raw files in tests/cases hold one point a line, with a Title line that
# gives the known answer.

package require Tcl 8.6
package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set tool  [file join $root tools model.tcl]
set cases [file join $root tests cases]
source $tool

proc case {name} {
    return [file join $::cases $name]
}

proc raw {name} {
    return [margin::read_raw [case $name]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# -----------------------------------------------------------------------------
# Waveform helpers
# -----------------------------------------------------------------------------

test model-1.1 {rising crossing is interpolated} -body {
    near [model::crossing {0 1 2} {0 0.4 1.2} 0.6 rise] 1.25 1e-12
} -result 1

test model-1.2 {falling crossing skips the rising one} -body {
    near [model::crossing {0 1 2 3} {0 1.2 1.2 0} 0.6 fall] 2.5 1e-12
} -result 1

test model-1.3 {crossing before the start time is not taken} -body {
    near [model::crossing {0 1 2 3 4} {0 1.2 0 0 1.2} 0.6 rise 1.5] 3.5 1e-12
} -result 1

test model-1.4 {no crossing is an error} -body {
    model::crossing {0 1 2} {1.2 0.6 0} 0.6 rise
} -returnCodes error -match glob -result {no rise through*}

test model-1.5 {integral of a trapezoid} -body {
    near [model::integral {0 1 3 4} {0 2 2 0}] 6.0 1e-12
} -result 1

test model-1.6 {peak early in the window} -body {
    model::peak {0 1 2 3 4} {0 0.5 0.1 0.1 0.9} 0.5 3.5
} -result 0.5

test model-1.7 {peak late in the window, at its interpolated end} -body {
    near [model::peak {0 1 2 3 4} {0 0.1 0.1 0.2 0.4} 0.5 3.5] 0.3 1e-12
} -result 1

test model-1.8 {charge lag of a ramp is its midpoint} -body {
    near [model::charge_lag {0 1 2 3 4} {0 0 2 2 2} 0 4] 1.5 1e-12
} -result 1

test model-1.9 {charge lag with both ends interpolated} -body {
    near [model::charge_lag {0 1 2 3 4} {0 0 2 2 2} 0.5 3.5] 1.0 1e-12
} -result 1

test model-1.10 {charge drawn out of the line adds to the lag} -body {
    near [model::charge_lag {0 1 2 3 4} {0 -2 2 2 2} 0 4] 2.5 1e-12
} -result 1

test model-1.11 {model above and below the transistors, and the divisor} -body {
    list [near [model::error_pct t 1.1 1.0] 10.0 1e-9] \
         [near [model::error_pct t 0.9 1.0] 10.0 1e-9] \
         [near [model::error_pct t 2.0 1.0] 100.0 1e-9] \
         [near [model::error_pct t 1.0 2.0] 50.0 1e-9]
} -result {1 1 1 1}

# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

test model-2.1 {DC sweep: V_SW, I_LEAK, I_ST and R_LEG} -body {
    set result [model::measure_dc [raw model_dc_known.asc] 1.2]
    list [near [dict get $result v_sw] 0.45 1e-9] \
         [near [dict get $result i_leak] 1.8e-9 1e-15] \
         [near [dict get $result i_st] 37.75e-6 1e-12] \
         [near [dict get $result r_leg] 5000.0 1e-3] \
         [near [dict get $result v_miss_1] 0.18875 1e-9]
} -result {1 1 1 1 1}

test model-2.2 {forced ramps: C_ML and C_DUM} -body {
    set result [model::measure_charge [raw model_charge_known.asc]]
    list [near [dict get $result c_ml] 40e-15 1e-20] \
         [near [dict get $result c_dum] 50e-15 1e-20]
} -result {1 1}

test model-2.3 {ramped lines: t_EN, t_OUT, t_T, tau_T, t_DUM and t_OFF} -body {
    set result [model::measure_timing [raw model_timing_known.asc] 1.2 0.45]
    set tau [expr {1e-9 / log(5.0)}]
    list [near [dict get $result t_en] 1e-9 1e-15] \
         [near [dict get $result t_out] 2e-9 1e-15] \
         [near [dict get $result t_trig] [expr {1e-9 - $tau * log(2.0)}] 1e-15] \
         [near [dict get $result tau_t] $tau 1e-15] \
         [near [dict get $result t_dum] 1.5e-9 1e-15] \
         [near [dict get $result t_off] 1.25e-9 1e-15]
} -result {1 1 1 1 1 1}

test model-2.3.1 {trigger traces swapped by name swap the trigger answers} -body {
    set result [model::measure_timing [raw model_timing_swapped.asc] 1.2 0.45]
    set tau [expr {0.4e-9 / log(5.0)}]
    list [near [dict get $result t_trig] [expr {2e-9 - $tau * log(2.0)}] 1e-15] \
         [near [dict get $result tau_t] $tau 1e-15] \
         [near [dict get $result t_dum] 0.5e-9 1e-15] \
         [near [dict get $result t_off] 2.25e-9 1e-15] \
         [near [dict get $result t_en] 1e-9 1e-15]
} -result {1 1 1 1 1}

test model-2.4 {transistor search: times, headroom and TRIG at MLOFF} -body {
    set result [model::measure_search [raw model_search_known.asc] 1.2 0.45]
    list [near [dict get $result search_time] 2e-9 1e-15] \
         [near [dict get $result mloff_time] 3e-9 1e-15] \
         [near [dict get $result headroom_k1] 0.15 1e-9] \
         [near [dict get $result headroom_k2] 0.25 1e-9] \
         [near [dict get $result headroom_k16] 0.40 1e-9] \
         [near [dict get $result trig_k0] 1.10 1e-9] \
         [near [dict get $result trig_k1] 0.03 1e-9] \
         [near [dict get $result trig_k2] 0.02 1e-9] \
         [near [dict get $result trig_k16] 0.01 1e-9]
} -result {1 1 1 1 1 1 1 1 1}

test model-2.5 {trigger traces swapped by name swap their answers} -body {
    set result [model::measure_search [raw model_search_swapped.asc] 1.2 0.45]
    list [near [dict get $result trig_k1] 0.02 1e-9] \
         [near [dict get $result trig_k2] 0.03 1e-9] \
         [near [dict get $result headroom_k1] 0.15 1e-9]
} -result {1 1 1}

test model-2.6 {a lower switching point moves the DC answer} -body {
    set result [model::measure_dc [raw model_dc_known.asc] 1.0]
    near [dict get $result v_sw] [expr {0.4 + 0.1 * 0.4 / 0.6}] 1e-9
} -result 1

test model-2.7 {testbench figures are read by name} -body {
    set figures [model::read_figures [case model_tb_known.txt] \
        {model_search_time_ns model_headroom_k1_mv}]
    list [dict get $figures model_search_time_ns] [dict get $figures model_headroom_k1_mv]
} -result {1.0220 399.0}

# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

test model-3.1 {missing raw file fails} -body {
    raw model_absent.asc
} -returnCodes error -match glob -result {no such file:*}

test model-3.2 {truncated raw file fails} -body {
    raw model_dc_truncated.asc
} -returnCodes error -match glob -result {*holds 1 of 7 points}

test model-3.3 {feed current of the wrong sign fails} -body {
    set data [margin::read_raw [case model_dc_known.asc]]
    set column [lsearch -exact [dict get $data names] i(vst)]
    set flipped {}
    foreach value [lindex [dict get $data data] $column] {
        lappend flipped [expr {-$value}]
    }
    dict set data data [lreplace [dict get $data data] $column $column $flipped]
    model::measure_dc $data 1.2
} -returnCodes error -match glob -result {I_ST is *, not positive}

test model-3.3.1 {truncated timing file fails} -body {
    raw model_timing_truncated.asc
} -returnCodes error -match glob -result {*holds 2 of 19 points}

test model-3.3.2 {feed current still rising at the trip fails} -body {
    set data [margin::read_raw [case model_timing_known.asc]]
    set column [lsearch -exact [dict get $data names] i(vms)]
    set rising {}
    foreach time [lindex [dict get $data data] 0] {
        lappend rising [expr {4e3 * $time}]
    }
    dict set data data [lreplace [dict get $data data] $column $column $rising]
    model::measure_timing $data 1.2 0.45
} -returnCodes error -result {feed current has not settled by the trip}

test model-3.3.3 {TRIG slower than an exponential from the trip fails} -body {
    set data [margin::read_raw [case model_timing_known.asc]]
    set column [lsearch -exact [dict get $data names] v(trig_w)]
    set slow {0 0 0 0 0 0 0 0 0 0 0 0.6 0.7 0.8 0.9 0.95 1.0 1.05 1.08}
    dict set data data [lreplace [dict get $data data] $column $column $slow]
    model::measure_timing $data 1.2 0.45
} -returnCodes error -result {TRIG rises slower than an exponential from the trip}

test model-3.3.4 {timing file without the held line fails} -body {
    set data [margin::read_raw [case model_timing_known.asc]]
    set column [lsearch -exact [dict get $data names] i(vms)]
    dict set data names [lreplace [dict get $data names] $column $column i(vmw)]
    model::measure_timing $data 1.2 0.45
} -returnCodes error -match glob -result {no variable i(vms)*}

test model-3.3.5 {feed current that never turns positive fails} -body {
    model::charge_lag {0 1 2} {0 -1e-6 -2e-6} 0 2
} -returnCodes error -match glob -result {current at the end is *, not positive}

test model-3.3.6 {charge window that ends before it starts fails} -body {
    model::charge_lag {0 1 2} {0 1 1} 1.5 0.5
} -returnCodes error -result {charge window ends before it starts}

test model-3.3.7 {error against a transistor figure at or below zero fails} -body {
    list [catch {model::error_pct headroom 300 0} first] $first \
         [catch {model::error_pct headroom 300 -20} second] $second
} -result {1 {headroom of the transistors is 0, not positive} 1 {headroom of the transistors is -20, not positive}}

test model-3.3.8 {error of a figure that is not a number fails} -body {
    model::error_pct MLOFF nan 1.2
} -returnCodes error -result {MLOFF: nan is not a number}

test model-3.4 {a trace missing from the raw file fails} -body {
    model::measure_timing [raw model_charge_known.asc] 1.2 0.45
} -returnCodes error -match glob -result {no variable mlen*}

test model-3.5 {testbench output without a figure fails} -body {
    model::read_figures [case model_tb_truncated.txt] {model_search_time_ns model_trig_k0_mv}
} -returnCodes error -match glob -result {no model_trig_k0_mv in*}

test model-3.6 {testbench output with an unparsed value fails} -body {
    model::read_figures [case model_tb_garbled.txt] {model_search_time_ns}
} -returnCodes error -match glob -result {unparsed line*nan*}

test model-3.7 {missing testbench output fails} -body {
    model::read_figures [case model_tb_absent.txt] {}
} -returnCodes error -match glob -result {no such file:*}

test model-3.8 {command outside signoff fails} -body {
    set status 0
    if {[catch {exec env -u SIGNOFF_DIR -u SIGNOFF_VDD [info nameofexecutable] $::tool 2>@1} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string match "model: SIGNOFF_* is not set*" $message]
} -result {1 1}

# -----------------------------------------------------------------------------
# Result
# -----------------------------------------------------------------------------
# cleanupTests does not set the exit status, so the counters decide it.

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
