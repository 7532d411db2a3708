# =============================================================================
# margin.test  tcltest cases for tools/margin.tcl
# =============================================================================
# Run with: tclsh tests/margin.test
# The case files in tests/cases are ngspice ASCII raw files whose Title line
# says what each one holds. They end in .asc because *.raw is ignored by git.
# The tool finds the traces by name, so swapping two columns must leave the
# answer unchanged, while swapping the two trigger names must change its sign.

package require Tcl 8.6
package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set tool  [file join $root tools margin.tcl]
set cases [file join $root tests cases]
source $tool

# Runs the tool as the post step does; returns exit status, stdout, stderr.
proc run_tool {args} {
    set status 0
    set out_file   [file join [temporaryDirectory] margin_stdout.txt]
    set error_file [file join [temporaryDirectory] margin_stderr.txt]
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

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# -----------------------------------------------------------------------------
# Waveform helpers
# -----------------------------------------------------------------------------

test margin-1.1 {rising crossing is interpolated between samples} -body {
    near [margin::rising_crossing {0 1 2} {0 0.4 1.2} 0.6] 1.25 1e-12
} -result 1

test margin-1.2 {a falling crossing is not taken} -body {
    near [margin::rising_crossing {0 1 2 3 4} {1.2 0 0 1.2 1.2} 0.6] 2.5 1e-12
} -result 1

test margin-1.3 {no rising crossing is an error} -body {
    margin::rising_crossing {0 1 2} {1.2 0.6 0} 0.6
} -returnCodes error -match glob -result {no rising crossing*}

test margin-1.4 {value is interpolated at a time between samples} -body {
    near [margin::value_at {0 1 2} {0 1 3} 1.5] 2.0 1e-12
} -result 1

# -----------------------------------------------------------------------------
# Known answer
# -----------------------------------------------------------------------------
# MLOFF rises through 0.6 V at 2.5 ns, falls at 3.75 ns and rises again at
# 5.5 ns. Only the first rising crossing gives 800 mV: the falling one gives
# 900 mV, the second rising one -500 mV, a 0.8 VDD level 860 mV and the
# nearest sample 700 or 900 mV.

test margin-2.1 {known answer at the first rising MLOFF crossing} -body {
    set result [margin::measure [margin::read_raw [case margin_known.asc]]]
    list [near [dict get $result t_mloff] 2.5e-9 1e-15] \
         [near [dict get $result trig_match] 1.0 1e-9] \
         [near [dict get $result trig_miss] 0.2 1e-9] \
         [near [dict get $result margin] 0.8 1e-9]
} -result {1 1 1 1}

test margin-2.2 {supply level is read from the traces} -body {
    set result [margin::measure [margin::read_raw [case margin_known.asc]]]
    near [dict get $result vdd] 1.2 1e-9
} -result 1

test margin-2.3 {a given supply level moves the crossing} -body {
    set result [margin::measure [margin::read_raw [case margin_known.asc]] 1.0]
    near [dict get $result margin] [expr {0.8 - 0.2 / 12.0}] 1e-9
} -result 1

test margin-2.4 {command prints the three figures in mV} -body {
    run_tool [case margin_known.asc]
} -result [list 0 "trigger_margin_mv = 800.0\ntrig_match_mv = 1000.0\ntrig_miss_mv = 200.0" {}]

# -----------------------------------------------------------------------------
# Match and miss in both orders
# -----------------------------------------------------------------------------

test margin-3.1 {columns swapped, traces found by name, same answer} -body {
    lindex [run_tool [case margin_columns_swapped.asc]] 1
} -result "trigger_margin_mv = 800.0\ntrig_match_mv = 1000.0\ntrig_miss_mv = 200.0"

test margin-3.2 {trigger names swapped, sign changes} -body {
    lindex [run_tool [case margin_names_swapped.asc]] 1
} -result "trigger_margin_mv = -800.0\ntrig_match_mv = 200.0\ntrig_miss_mv = 1000.0"

# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

test margin-4.1 {truncated file fails} -body {
    lassign [run_tool [case margin_truncated.asc]] status output errors
    list $status $output [llength [split $errors "\n"]] [string match "*holds 6 of 9 points" $errors]
} -result {1 {} 1 1}

test margin-4.2 {missing file fails} -body {
    lassign [run_tool [case margin_absent.asc]] status output errors
    list $status $output [string match "margin: no such file:*" $errors]
} -result {1 {} 1}

test margin-4.3 {non-numeric value fails} -body {
    lassign [run_tool [case margin_garbled.asc]] status output errors
    list $status $output [string match "margin: non-numeric value*" $errors]
} -result {1 {} 1}

test margin-4.4 {missing MLOFF trace fails} -body {
    lassign [run_tool [case margin_no_mloff.asc]] status output errors
    list $status $output [string match "margin: no variable mloff*" $errors]
} -result {1 {} 1}

test margin-4.5 {MLOFF that never crosses fails} -body {
    lassign [run_tool [case margin_no_crossing.asc]] status output errors
    list $status $output [string match "margin: MLOFF never rises*" $errors]
} -result {1 {} 1}

test margin-4.6 {no file argument fails} -body {
    lindex [run_tool] 0
} -result 2

# -----------------------------------------------------------------------------
# Result
# -----------------------------------------------------------------------------
# cleanupTests does not set the exit status, so the counters decide it.

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
