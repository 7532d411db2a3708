#!/usr/bin/env tclsh
# =============================================================================
# flow.tcl  Controller through OpenROAD, timed a corner at a time
# =============================================================================
# Usage: tclsh flow/flow.tcl ?WORK?   (WORK defaults to build/flow)

package require Tcl 8.6

set flow_dir [file dirname [file normalize [info script]]]
set root     [file dirname $flow_dir]
source [file join $flow_dir reports.tcl]

set cores 2
set liberty_dir ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# CPU seconds of every child that has been waited for
proc children_cpu {} {
    set stat [flow_report::read_text /proc/self/stat]
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

cd $root
set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : "build/flow"}]]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq {}} {
        fail "$name is not set"
    }
}

# -----------------------------------------------------------------------------
# Stock flow
# -----------------------------------------------------------------------------
# Every run starts from synthesis, because the stock Makefile does not see a
# change of the configuration or its hooks.

foreach folder {objects logs reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
set flow_log [file join $work flow.log]

set start [clock milliseconds]
set cpu_before [children_cpu]
if {[catch {
    exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=[file join $flow_dir config.mk] \
        WORK_HOME=$work NUM_CORES=$cores >& $flow_log
}]} {
    fail "the stock flow failed, see $flow_log"
}
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
set cpu  [expr {[children_cpu] - $cpu_before}]

set results [file join $work results ihp-sg13g2 tcam_ctrl base]
set logs    [file join $work logs ihp-sg13g2 tcam_ctrl base]
foreach name {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "the flow left no $name"
    }
}

# -----------------------------------------------------------------------------
# Timing, one Liberty corner a session
# -----------------------------------------------------------------------------

set env(WRAMSA_RESULTS) $results
set env(WRAMSA_SDC)     [file join $flow_dir tcam_ctrl.sdc]

set figures {}
foreach {corner liberty} $corners {
    set env(WRAMSA_LIBERTY) [file join $env(PDK_ROOT) $liberty_dir $liberty]
    set report [file join $work timing_$corner.rpt]
    if {[catch {
        exec openroad -exit -no_init [file join $flow_dir timing.tcl] >& $report
    }]} {
        fail "timing at $corner failed, see $report"
    }
    if {[catch {
        set text [flow_report::read_text $report]
        dict set figures setup_slack_${corner}_ns [flow_report::worst_slack $text setup]
        dict set figures hold_slack_${corner}_ns  [flow_report::worst_slack $text hold]
        dict set unconstrained $corner [flow_report::unconstrained_endpoints $text]
        dict set area $corner [flow_report::design_area $text]
    } message]} {
        fail "$report: $message"
    }
}

if {[catch {
    set violations [flow_report::route_violations \
                        [flow_report::read_text [file join $logs 5_2_route.log]]]
} message]} {
    fail "route log: $message"
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

dict for {name value} $figures {
    puts [format "%s = %.4f" $name $value]
}
puts "route_violations = $violations"
puts "unconstrained_endpoints = [tcl::mathfunc::max {*}[dict values $unconstrained]]"
puts [format "controller_area_um2 = %.1f" [dict get $area slow]]
puts [format "flow_wall_s = %.0f" $wall]
puts [format "flow_cpu_s = %.0f" $cpu]
