# =============================================================================
# flow.test  tcltest cases for flow/reports.tcl
# =============================================================================
# Run with: tclsh tests/flow.test
# The timing cases are reports of flow/timing.tcl and the route cases pieces
# of the detailed router's log. Each starts with a line that says what it
# holds.

package require Tcl 8.6
package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root flow reports.tcl]

proc case {name} {
    return [flow_report::read_text [file join $::cases $name]]
}

# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

test known-setup {worst setup slack of a routed controller at slow} -body {
    flow_report::worst_slack [case flow_timing_known.rpt] setup
} -result 0.1510

test known-hold {worst hold slack of a routed controller at slow} -body {
    flow_report::worst_slack [case flow_timing_known.rpt] hold
} -result 0.2863

test known-unconstrained {no unconstrained endpoint} -body {
    flow_report::unconstrained_endpoints [case flow_timing_known.rpt]
} -result 0

test known-area {standard-cell area} -body {
    flow_report::design_area [case flow_timing_known.rpt]
} -result 14043

test listed-unconstrained {three unconstrained endpoints, each listed} -body {
    flow_report::unconstrained_endpoints [case flow_timing_worst_last.rpt]
} -result 3

test known-route {violations of the router's last iteration} -body {
    flow_report::route_violations [case flow_route_known.log]
} -result 2

# -----------------------------------------------------------------------------
# Worst of several path groups, in both orders
# -----------------------------------------------------------------------------

test worst-setup-last {worst setup group after a met one} -body {
    flow_report::worst_slack [case flow_timing_worst_last.rpt] setup
} -result -0.2150

test worst-setup-first {worst setup group before a met one} -body {
    flow_report::worst_slack [case flow_timing_worst_first.rpt] setup
} -result -0.2150

test worst-hold-first {worst hold group before a met one} -body {
    flow_report::worst_slack [case flow_timing_worst_last.rpt] hold
} -result -0.0360

test worst-hold-last {worst hold group after a met one} -body {
    flow_report::worst_slack [case flow_timing_worst_first.rpt] hold
} -result -0.0360

# -----------------------------------------------------------------------------
# Reports that must fail
# -----------------------------------------------------------------------------

test missing-hold {no hold path group} -body {
    flow_report::worst_slack [case flow_timing_no_hold.rpt] hold
} -returnCodes error -match glob -result {*no min_delay/hold path group*}

test truncated-report {a report that stops early is never read} -body {
    flow_report::worst_slack [case flow_timing_truncated.rpt] setup
} -returnCodes error -match glob -result {*truncated*}

test garbled-slack {a slack that is not a number} -body {
    flow_report::worst_slack [case flow_timing_garbled.rpt] setup
} -returnCodes error -match glob -result {slack is not a number:*0.15x0*}

test no-paths {OpenSTA found no paths} -body {
    flow_report::worst_slack [case flow_timing_no_paths.rpt] setup
} -returnCodes error -match glob -result {*unparsed line*No paths found.}

test unknown-kind {a kind of slack that the report does not hold} -body {
    flow_report::worst_slack [case flow_timing_known.rpt] recovery
} -returnCodes error -result {unknown kind of slack: recovery}

test truncated-route {the router never completed} -body {
    flow_report::route_violations [case flow_route_truncated.log]
} -returnCodes error -result {detailed routing did not complete}

test route-no-count {the router completed with no count} -body {
    flow_report::route_violations [case flow_route_no_count.log]
} -returnCodes error -result {route log has no count of violations}

test missing-file {a report that was never written} -body {
    flow_report::read_text [file join $cases flow_timing_absent.rpt]
} -returnCodes error -match glob -result {no such file:*}

# -----------------------------------------------------------------------------
# Result
# -----------------------------------------------------------------------------
# cleanupTests does not set the exit status, so the counters decide it.

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
