# =============================================================================
# reports.tcl  Figures read from the flow's logs and timing reports
# =============================================================================

package require Tcl 8.6

namespace eval flow_report {}

proc flow_report::read_text {path} {
    if {![file exists $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# -----------------------------------------------------------------------------
# Timing report of timing.tcl
# -----------------------------------------------------------------------------

# Lines between "== NAME" and the next marker. The report must run to its
# "== end" line, so that a session that died early is never read.
proc flow_report::section {text name} {
    set lines [split $text "\n"]
    if {[lsearch -exact $lines "== end"] < 0} {
        error "report is truncated, no \"== end\" line"
    }
    set start [lsearch -exact $lines "== $name"]
    if {$start < 0} {
        error "report has no section \"$name\""
    }
    set body {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match "== *" $line]} {
            break
        }
        lappend body $line
    }
    return $body
}

# Worst slack over every path group of one kind (setup takes the groups of
# max_delay/setup, recovery included; hold those of min_delay/hold).
proc flow_report::worst_slack {text kind} {
    switch -- $kind {
        setup   { set wanted max_delay/setup }
        hold    { set wanted min_delay/hold }
        default { error "unknown kind of slack: $kind" }
    }
    set worst {}
    set groups 0
    set group {}
    set rows 0
    foreach line [section $text slack] {
        set line [string trim $line]
        if {[regexp {^(max_delay/setup|min_delay/hold) group (\S+)$} $line -> type name]} {
            if {$group ne {} && $rows == 0} {
                error "path group $group has no endpoint"
            }
            set group [expr {$type eq $wanted ? $name : {}}]
            set rows 0
            if {$group ne {}} {
                incr groups
            }
            continue
        }
        if {$line eq {} || [regexp {^-+$} $line]
                || [regexp {^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack)$} $line]} {
            continue
        }
        if {![regexp {^\S+ \(\S+\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$} $line \
                  -> required actual slack verdict]} {
            error "unparsed line in slack section: $line"
        }
        if {$group eq {}} {
            continue
        }
        if {![string is double -strict $slack]} {
            error "slack is not a number: $line"
        }
        incr rows
        if {$worst eq {} || $slack < $worst} {
            set worst $slack
        }
    }
    if {$group ne {} && $rows == 0} {
        error "path group $group has no endpoint"
    }
    if {$groups == 0} {
        error "report has no $wanted path group"
    }
    return $worst
}

# OpenSTA's check_setup prints a count only when it is not zero, and then a
# name a line.
proc flow_report::unconstrained_endpoints {text} {
    set count 0
    set names 0
    set found 0
    foreach line [section $text unconstrained] {
        set line [string trim $line]
        if {$line eq {}} {
            continue
        }
        if {[regexp {^Warning: There (?:are|is) (\d+) unconstrained endpoints?\.$} $line -> count]} {
            incr found
            continue
        }
        if {$found && [regexp {^\S+$} $line]} {
            incr names
            continue
        }
        error "unparsed line in unconstrained section: $line"
    }
    if {$found > 1} {
        error "more than one count of unconstrained endpoints"
    }
    if {$names != $count} {
        error "$count unconstrained endpoints counted but $names listed"
    }
    return $count
}

proc flow_report::design_area {text} {
    set area {}
    foreach line [section $text area] {
        if {[regexp {^Design area (\S+) um\^2 } $line -> value]} {
            set area $value
        }
    }
    if {![string is double -strict $area] || $area <= 0} {
        error "report has no design area"
    }
    return $area
}

# -----------------------------------------------------------------------------
# Detailed-route log
# -----------------------------------------------------------------------------

# The count of the router's last iteration before it reports completion.
proc flow_report::route_violations {text} {
    set count {}
    set complete 0
    foreach line [split $text "\n"] {
        if {[regexp {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $line -> value]} {
            set count $value
        }
        if {[string match {*\[INFO DRT-0198\] Complete detail routing.*} $line]} {
            set complete 1
            break
        }
    }
    if {!$complete} {
        error "detailed routing did not complete"
    }
    if {$count eq {}} {
        error "route log has no count of violations"
    }
    return $count
}
