# =============================================================================
# margin.tcl  Trigger-node margin at MLOFF from a sense raw file
# =============================================================================
# Usage: tclsh tools/margin.tcl FILE ?VDD?
#
# FILE is an ASCII ngspice raw file holding time, v(trig_match), v(trig_miss)
# and v(mloff). Traces are found by name, never by column. VDD, when not
# given, is the highest sample of the three traces, which is the supply level
# because the matched trigger node and MLOFF both settle at the rail.

package require Tcl 8.6

namespace eval margin {
    variable lowest_supply 0.5
}

# -----------------------------------------------------------------------------
# Raw file
# -----------------------------------------------------------------------------

# Returns a dict with names (lower case) and data (one list a variable).
proc margin::read_raw {path} {
    if {![file exists $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set variables -1
    set points -1
    set index 0
    set count [llength $lines]

    # header
    while {$index < $count} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string match *complex* $flags]} {
            error "complex raw file: $path"
        }
        if {[regexp {^No\. Variables:\s*(\S+)} $line -> variables]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\S+)} $line -> points]} {
            continue
        }
        if {[string match Binary:* $line]} {
            error "binary raw file, write it with filetype=ascii: $path"
        }
        if {[string match Variables:* $line]} {
            break
        }
    }
    if {![string is integer -strict $variables] || $variables < 2} {
        error "no variable count in $path"
    }
    if {![string is integer -strict $points] || $points < 2} {
        error "no point count in $path"
    }

    # variable names
    set names {}
    for {set k 0} {$k < $variables} {incr k} {
        set line [lindex $lines $index]
        incr index
        if {[llength $line] < 3 || [lindex $line 0] ne $k} {
            error "bad variable line [list $line] in $path"
        }
        lappend names [string tolower [lindex $line 1]]
    }
    if {[string trim [lindex $lines $index]] ne "Values:"} {
        error "no Values: section in $path"
    }
    incr index

    # values, up to the end or the next plot's header
    set tokens {}
    while {$index < $count} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^[A-Za-z][A-Za-z. ]*:} $line]} {
            break
        }
        lappend tokens {*}$line
    }
    set width [expr {$variables + 1}]
    set held [expr {[llength $tokens] / $width}]
    if {[llength $tokens] != $points * $width} {
        error "$path holds $held of $points points"
    }

    set data [lrepeat $variables {}]
    for {set point 0} {$point < $points} {incr point} {
        set base [expr {$point * $width}]
        if {[lindex $tokens $base] ne $point} {
            error "point $point is numbered [lindex $tokens $base] in $path"
        }
        for {set k 0} {$k < $variables} {incr k} {
            set value [lindex $tokens [expr {$base + 1 + $k}]]
            if {![string is double -strict $value]} {
                error "non-numeric value [list $value] at point $point in $path"
            }
            lset data $k end+1 $value
        }
    }
    return [dict create names $names data $data]
}

# One variable's samples, by name with or without v(...).
proc margin::trace {raw name} {
    set names [dict get $raw names]
    set k [lsearch -exact $names [string tolower $name]]
    if {$k < 0} {
        set k [lsearch -exact $names "v([string tolower $name])"]
    }
    if {$k < 0} {
        error "no variable $name in the raw file"
    }
    return [lindex [dict get $raw data] $k]
}

# -----------------------------------------------------------------------------
# Waveform
# -----------------------------------------------------------------------------

# Time of the first rising crossing of level, interpolated.
proc margin::rising_crossing {times values level} {
    set previous [lindex $values 0]
    for {set k 1} {$k < [llength $values]} {incr k} {
        set value [lindex $values $k]
        if {$previous < $level && $value >= $level} {
            set t0 [lindex $times [expr {$k - 1}]]
            set t1 [lindex $times $k]
            return [expr {$t0 + ($t1 - $t0) * ($level - $previous) / ($value - $previous)}]
        }
        set previous $value
    }
    error "no rising crossing of [format %.3f $level] V"
}

# Value at time, interpolated.
proc margin::value_at {times values time} {
    set last [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times $last]} {
        error "time $time is outside the trace"
    }
    for {set k 1} {$k <= $last} {incr k} {
        set t1 [lindex $times $k]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$k - 1}]]
            set v0 [lindex $values [expr {$k - 1}]]
            set v1 [lindex $values $k]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values $last]
}

proc margin::highest {args} {
    set top -Inf
    foreach values $args {
        foreach value $values {
            if {$value > $top} {
                set top $value
            }
        }
    }
    return $top
}

# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

# Returns a dict: vdd, t_mloff (s), trig_match, trig_miss, margin (V).
proc margin::measure {raw {vdd {}}} {
    variable lowest_supply
    set times [trace $raw time]
    set match [trace $raw trig_match]
    set miss  [trace $raw trig_miss]
    set off   [trace $raw mloff]

    if {$vdd eq {}} {
        set vdd [highest $match $miss $off]
    }
    if {![string is double -strict $vdd] || $vdd < $lowest_supply} {
        error "supply level $vdd V is below $lowest_supply V"
    }

    if {[catch {rising_crossing $times $off [expr {0.5 * $vdd}]} t_off]} {
        error "MLOFF never rises through 50% of [format %.3f $vdd] V"
    }
    set v_match [value_at $times $match $t_off]
    set v_miss  [value_at $times $miss $t_off]
    return [dict create vdd $vdd t_mloff $t_off trig_match $v_match \
                trig_miss $v_miss margin [expr {$v_match - $v_miss}]]
}

proc margin::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: tclsh margin.tcl FILE ?VDD?"
        return 2
    }
    if {[catch {
        set raw [read_raw [lindex $arguments 0]]
        set result [measure $raw [lindex $arguments 1]]
    } message]} {
        puts stderr "margin: $message"
        return 1
    }
    puts [format "trigger_margin_mv = %.1f" [expr {1e3 * [dict get $result margin]}]]
    puts [format "trig_match_mv = %.1f" [expr {1e3 * [dict get $result trig_match]}]]
    puts [format "trig_miss_mv = %.1f" [expr {1e3 * [dict get $result trig_miss]}]]
    return 0
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [margin::main $::argv]
}
