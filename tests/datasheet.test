# =============================================================================
# datasheet.test  tcltest cases for tools/datasheet.tcl
# =============================================================================
# Run with: tclsh tests/datasheet.test
# The run in tests/cases/datasheet_run holds values.csv and the cells.spice
# of each run folder. The other datasheet_*.csv files are doctored copies of
# its values.csv, read in its place with -values.

package require Tcl 8.6
package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set tool   [file join $root tools datasheet.tcl]
set tables tests/cases/datasheet_tables.tcl
set known  tests/cases/datasheet_known
cd $root

# Runs the tool; returns exit status and its output, stdout then stderr.
proc run_tool {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::tool {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

proc check_with {csv args} {
    return [run_tool check $::tables $::known -build tests/cases \
        -values run=tests/cases/$csv {*}$args]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# -----------------------------------------------------------------------------
# Known answer
# -----------------------------------------------------------------------------

test datasheet-1.1 {written tables equal the known answer} -setup {
    set out [makeDirectory datasheet_out]
} -body {
    lassign [run_tool write $tables $out -run "known-answer run" -commit 0000000 -build tests/cases] status
    set same {}
    foreach name {timing summary later ambiguous} {
        lappend same [expr {[slurp [file join $out $name.rst]] eq [slurp [file join $known $name.rst]]}]
    }
    list $status $same
} -cleanup {
    removeDirectory datasheet_out
} -result {0 {1 1 1 1}}

test datasheet-1.2 {known cells, rounding, derived value and netlists} -body {
    set text [slurp [file join $known timing.rst]]
    set summary [slurp [file join $known summary.rst]]
    list [regexp {Search time\n.*\n     - 1\.020\n     - 1\.616\n.*\n.*\n     - extracted} $text] \
        [regexp {Write time\n.*\n     - 0\.282\n     - 0\.457\n.*\n.*\n     - schematic} $text] \
        [regexp {mean - 4 sigma\n.*\n.*\n     - 1080\.8\n} $summary] \
        [regexp {Miss energy\n.*\n.*\n     - 68\.6\n} $summary] \
        [regexp {Write time, by its figure\n     - write_time\n     - ss_hot\n     - 0\.457\n(.*\n){2}     - schematic} $summary]
} -result {1 1 1 1 1}

test datasheet-1.3 {the committed known answer passes the check} -body {
    check_with datasheet_run/spec/values.csv
} -result {0 {tests/cases/datasheet_known: every committed cell matches the run}}

test datasheet-1.4 {the run line is not compared} -setup {
    set out [makeDirectory datasheet_other]
    run_tool write $tables $out -run "another run" -commit 1111111 -build tests/cases
} -body {
    lindex [run_tool check $tables $out -build tests/cases] 0
} -cleanup {
    removeDirectory datasheet_other
} -result 0

# -----------------------------------------------------------------------------
# Drift
# -----------------------------------------------------------------------------

test datasheet-2.1 {a drifted value fails and names its cell} -body {
    lassign [check_with datasheet_drifted.csv] status output
    list $status [string match {*Search time at ss_hot, committed 1.616, run 1.640*} $output]
} -result {1 1}

test datasheet-2.2 {a value inside the printed precision passes} -body {
    lindex [check_with datasheet_within.csv] 0
} -result 0

test datasheet-2.3 {a missing committed table fails} -setup {
    set out [makeDirectory datasheet_partial]
    run_tool write $tables $out -run "partial" -commit 0000000 -build tests/cases
    file delete [file join $out summary.rst]
} -body {
    lassign [run_tool check $tables $out -build tests/cases] status output
    list $status [string match {*summary.rst: no committed table*} $output]
} -cleanup {
    removeDirectory datasheet_partial
} -result {1 1}

# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

test datasheet-3.1 {a missing row fails} -body {
    lassign [check_with datasheet_missing.csv] status output
    list $status [string match {*no row energy_miss at tt*} $output]
} -result {1 1}

test datasheet-3.2 {a truncated values.csv fails} -body {
    lassign [check_with datasheet_truncated.csv] status output
    list $status [string match {*truncated*} $output]
} -result {1 1}

test datasheet-3.3 {a garbled line fails} -body {
    lassign [check_with datasheet_garbled.csv] status output
    list $status [string match {*unparsed line*} $output]
} -result {1 1}

test datasheet-3.4 {a row in another unit fails} -body {
    lassign [check_with datasheet_unit.csv] status output
    list $status [string match {*in pJ, the table expects fJ*} $output]
} -result {1 1}

test datasheet-3.5 {a switched-on group whose row is missing fails} -body {
    lassign [check_with datasheet_run/spec/values.csv -on later] status output
    list $status [string match {*no row model_gap at tt*} $output]
} -result {1 1}

test datasheet-3.6 {a missing values.csv fails} -body {
    lassign [check_with datasheet_absent.csv] status output
    list $status [string match {*no values.csv*} $output]
} -result {1 1}

test datasheet-3.7 {a figure that two rows read fails} -body {
    lassign [check_with datasheet_run/spec/values.csv -on ambiguous] status output
    list $status [string match {*read by 2 rows*} $output]
} -result {1 1}

cleanupTests
