# =============================================================================
# hold_margin.test  tcltest cases for tools/hold_margin.tcl
# =============================================================================
# Run with: tclsh tests/hold_margin.test
# The case files in tests/cases are ASCII raw files of forced-Q sweeps
# whose Title line says what each one holds. The known answers are cubic
# N-curves with their zero crossings placed by hand, 2 mV apart in Q.

package require Tcl 8.6
package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set tool  [file join $root tools hold_margin.tcl]
set cases [file join $root tests cases]
source $tool

# Runs the tool as the post step does; returns exit status, stdout, stderr.
proc run_tool {args} {
    set status 0
    set out_file   [file join [temporaryDirectory] hold_stdout.txt]
    set error_file [file join [temporaryDirectory] hold_stderr.txt]
    if {[catch {exec [info nameofexecutable] $::tool {*}$args > $out_file 2> $error_file} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
        }
    }
    set texts {}
    foreach path [list $out_file $error_file] {
        set channel [open $path r]
        lappend texts [string trim [read $channel]]
        close $channel
        file delete $path
    }
    return [list $status {*}$texts]
}

proc case {name} {
    return [file join $::cases $name]
}

# the value printed under name
proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        return {}
    }
    return $value
}

proc near {value expected tolerance} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
}

proc drv_cases {pattern} {
    return [lsort [glob [file join $::cases drv_known $pattern]]]
}

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

test hold-1.1 {a crossing is interpolated between two samples} -body {
    lassign [hold_margin::crossings {0.0 0.1 0.2} {-1.0 -1.0 3.0}] crossing
    near $crossing 0.125 1e-12
} -result 1

test hold-1.2 {a zero sample between opposite signs gives one crossing} -body {
    hold_margin::crossings {0.0 0.1 0.2} {-1.0 0.0 1.0}
} -result 0.1

test hold-1.3 {a zero sample between equal signs gives none} -body {
    hold_margin::crossings {0.0 0.1 0.2} {1.0 0.0 1.0}
} -result {}

# -----------------------------------------------------------------------------
# Hold margin
# -----------------------------------------------------------------------------

test hold-2.1 {known answer, the low lobe is the smaller} -body {
    lassign [run_tool margin [case hold_known.asc]] status out
    list $status [near [figure $out hold_margin_mv] 250 0.5] \
        [near [figure $out hold_low_mv] 250 0.5] [near [figure $out hold_high_mv] 350 0.5]
} -result {0 1 1 1}

test hold-2.2 {known answer, the high lobe is the smaller} -body {
    lassign [run_tool margin [case hold_high_smaller.asc]] status out
    list $status [near [figure $out hold_margin_mv] 200 0.5] \
        [near [figure $out hold_low_mv] 400 0.5] [near [figure $out hold_high_mv] 200 0.5]
} -result {0 1 1 1}

test hold-2.3 {columns in another order leave the answer unchanged} -body {
    lassign [run_tool margin [case hold_columns_swapped.asc]] status out
    list $status [near [figure $out hold_margin_mv] 250 0.5]
} -result {0 1}

test hold-2.4 {the current's sign does not change the margin} -body {
    lassign [run_tool margin [case hold_sign_flipped.asc]] status out
    list $status [near [figure $out hold_margin_mv] 250 0.5]
} -result {0 1}

test hold-2.5 {one stable point gives a margin of zero} -body {
    lassign [run_tool margin [case hold_monostable.asc]] status out
    list $status [figure $out hold_margin_mv] [figure $out hold_low_mv]
} -result {0 0.00 {}}

test hold-2.6 {two crossings are not an N-curve} -body {
    lassign [run_tool margin [case hold_two_crossings.asc]] status out error
    list $status [string match "*2 zero crossings*" $error] $out
} -result {1 1 {}}

test hold-2.7 {a sweep that stops short of VDDA fails} -body {
    lassign [run_tool margin [case hold_short_sweep.asc]] status out error
    list $status [string match "*does not reach*" $error] $out
} -result {1 1 {}}

# -----------------------------------------------------------------------------
# Retention voltage
# -----------------------------------------------------------------------------

test hold-3.1 {known answer: the cell holds from a 90 mV span up} -body {
    lassign [run_tool drv {*}[drv_cases *.asc]] status out
    list $status [figure $out drv_mv] [figure $out drv_step_mv]
} -result {0 90.0 10.0}

test hold-3.2 {the order of the files does not matter} -body {
    lassign [run_tool drv {*}[lreverse [drv_cases *.asc]]] status out
    list $status [figure $out drv_mv]
} -result {0 90.0}

test hold-3.3 {a cell that holds at every span gives the smallest span as a bound} -body {
    lassign [run_tool drv {*}[drv_cases span_09*.asc] {*}[drv_cases span_1*.asc]] status out
    list $status [figure $out drv_mv] [figure $out drv_step_mv]
} -result {0 90.0 0.0}

test hold-3.4 {a cell that holds at no span fails} -body {
    lassign [run_tool drv {*}[drv_cases span_0\[5-8\]*.asc]] status out error
    list $status [string match "*one stable point at the largest span*" $error] $out
} -result {1 1 {}}

test hold-3.5 {a bad file among the sweeps fails} -body {
    lassign [run_tool drv {*}[drv_cases *.asc] [case hold_two_crossings.asc]] status out
    list $status $out
} -result {1 {}}

# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

test hold-4.1 {a missing file fails} -body {
    lassign [run_tool margin [case hold_no_such_file.asc]] status out error
    list $status [string match "*no such file*" $error] $out
} -result {1 1 {}}

test hold-4.2 {a truncated file fails} -body {
    lassign [run_tool margin [case hold_truncated.asc]] status out error
    list $status [string match "*holds 30 of 411 points*" $error] $out
} -result {1 1 {}}

test hold-4.3 {a garbled value fails} -body {
    lassign [run_tool margin [case hold_garbled.asc]] status out error
    list $status [string match "*non-numeric value*" $error] $out
} -result {1 1 {}}

test hold-4.4 {a raw file without the forcing current fails} -body {
    lassign [run_tool margin [case margin_known.asc]] status out error
    list $status [string match "*no variable v(q)*" $error] $out
} -result {1 1 {}}

test hold-4.5 {no file, or a mode that is not known, is a usage error} -body {
    list [lindex [run_tool margin] 0] [lindex [run_tool drv] 0] [lindex [run_tool hold [case hold_known.asc]] 0]
} -result {2 2 2}

cleanupTests
