# =============================================================================
# sleep_vectors.tcl  Stored pattern, writes and keys of the sleep bench
# =============================================================================
# Usage: tclsh tools/sleep_vectors.tcl ?OUTPUT?   (default build/sleep_vectors.spice)

package require Tcl 8.6

namespace eval sleep_vectors {
    # D1 D2 of each stored digit
    variable coding {0 {0 1} 1 {1 0} x {0 0} i {1 1}}

    # Written words, digits 15 down to 0. Each holds two cared digits, so
    # that its two matching keys and its two one-digit misses reach every
    # one of its 32 cells. benches/sleep.sp buffers WLIN of these two words.
    variable written {
        5  xxx1xxxxxxxx0xxx
        10 xxxxxx0xxx1xxxxx
    }

    # Keys of the four searches, digits 15 down to 0. The first two match
    # word 5 and miss word 10 in one digit, the last two the other way round.
    variable keys {
        0001000000000000
        1111111111110111
        0000000000100000
        1111110111111111
    }
}

# -----------------------------------------------------------------------------
# Patterns
# -----------------------------------------------------------------------------

# Digits 15 down to 0 of every word: (word + digit) mod 3 as 0, 1 and
# don't-care, as in the leakage bench, except for the written words.
proc sleep_vectors::pattern {} {
    variable written
    for {set word 0} {$word < 16} {incr word} {
        set digits {}
        for {set digit 15} {$digit >= 0} {incr digit -1} {
            lappend digits [lindex {0 1 x} [expr {($word + $digit) % 3}]]
        }
        dict set pattern $word $digits
    }
    foreach {word digits} $written {
        dict set pattern $word [split $digits ""]
    }
    return $pattern
}

# Cell bits of one word as a list of {D1 D2} pairs, digit 0 first.
proc sleep_vectors::cells {digits} {
    variable coding
    set bits {}
    for {set digit 0} {$digit < 16} {incr digit} {
        set value [lindex $digits [expr {15 - $digit}]]
        if {![dict exists $coding $value]} {
            error "digit $value is not 0, 1, x or i"
        }
        lappend bits [dict get $coding $value]
    }
    return $bits
}

# Search lines {SL1 SL2} of one key digit: 0 raises SL1, 1 raises SL2, m
# masks the digit.
proc sleep_vectors::lines {key digit} {
    set value [string index $key [expr {15 - $digit}]]
    switch -- $value {
        0 {return {1 0}}
        1 {return {0 1}}
        m {return {0 0}}
        default {error "key digit $value is not 0, 1 or m"}
    }
}

# A word matches when no compare leg conducts, a leg conducting when its
# search line and its stored bit are both high.
proc sleep_vectors::matches {bits key} {
    for {set digit 0} {$digit < 16} {incr digit} {
        lassign [lindex $bits $digit] d1 d2
        lassign [lines $key $digit] sl1 sl2
        if {($sl1 && $d1) || ($sl2 && $d2)} {
            return 0
        }
    }
    return 1
}

# Cells of a word whose flip alone changes none of the word's flags, as
# {digit half} pairs. An empty list means that the keys reach every cell.
proc sleep_vectors::unreached {bits keys} {
    set flags {}
    foreach key $keys {
        lappend flags [matches $bits $key]
    }
    set missed {}
    for {set digit 0} {$digit < 16} {incr digit} {
        foreach half {0 1} {
            set flipped $bits
            set bit [lindex $bits $digit $half]
            lset flipped $digit $half [expr {!$bit}]
            set changed 0
            foreach key $keys flag $flags {
                if {[matches $flipped $key] != $flag} {
                    set changed 1
                }
            }
            if {!$changed} {
                lappend missed [list $digit [expr {$half + 1}]]
            }
        }
    }
    return $missed
}

# Held nodes of the sleeping macro as name and node pairs: the array rails,
# VDDP, and the lines and inner nodes of every driver on VDDP. The deck
# builds the same names.
proc sleep_vectors::holds {} {
    set holds {VDDA xmacro.vdda VSSA xmacro.vssa VDDP xmacro.vddp}
    for {set word 0} {$word < 16} {incr word} {
        lappend holds WL$word xmacro.wl_$word WLMID$word xmacro.xwrite.xwr$word.xdrv_mid
    }
    foreach half {1 2} {
        for {set digit 0} {$digit < 16} {incr digit} {
            set tag ${half}_$digit
            lappend holds BL$tag xmacro.bl$tag BLB$tag xmacro.blb$tag \
                SL$tag xmacro.sl$tag SLMID$tag xmacro.xsearch.xsc$digit.xsd${half}_mid
            foreach inner {web wei datab nbl nblb} {
                lappend holds [string toupper $inner]$tag xmacro.xwrite.xwc$digit.xwd${half}_$inner
            }
        }
    }
    return $holds
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

# PWL of a buffered input that steps to each level at the matching time
# parameter of the deck, with a 50 ps edge.
proc sleep_vectors::steps {start times levels} {
    set points [list 0 [level $start]]
    set previous $start
    foreach time $times value $levels {
        if {$value != $previous} {
            lappend points "{$time}" [level $previous] "{$time+50p}" [level $value]
            set previous $value
        }
    }
    return "pwl([join $points])"
}

proc sleep_vectors::level {bit} {
    return [expr {$bit ? "{vdd}" : "0"}]
}

proc sleep_vectors::write {output} {
    variable written
    variable keys
    set pattern [pattern]

    foreach {word digits} $written {
        set missed [unreached [cells [dict get $pattern $word]] $keys]
        if {[llength $missed] > 0} {
            error "the keys do not reach cells (digit half) [join $missed {, }] of word $word"
        }
    }
    set words [dict keys $written]
    if {[llength $words] != 2} {
        error "the bench writes two words, not [llength $words]"
    }

    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel "* Generated by tools/sleep_vectors.tcl, do not edit."

    # stored values
    puts $channel "\n* Stored bit of every cell, the written words holding their entry"
    dict for {word digits} $pattern {
        set bits [cells $digits]
        for {set digit 0} {$digit < 16} {incr digit} {
            foreach half {1 2} bit [lindex $bits $digit] {
                puts $channel [format ".csparam stored_%d_%d_%d = %d" $word $half $digit $bit]
            }
        }
    }

    # ties
    puts $channel "\n* Ties of each cell's high node to VDDA and low node to VSSA, closed while hold is high"
    dict for {word digits} $pattern {
        set bits [cells $digits]
        for {set digit 0} {$digit < 16} {incr digit} {
            foreach half {1 2} bit [lindex $bits $digit] {
                set q  "xmacro.xw$word.d${half}_$digit"
                set qb "xmacro.xw$word.xp$digit.xd${half}_qb"
                lassign [expr {$bit ? [list $q $qb] : [list $qb $q]}] high low
                puts $channel [format "STIEH_%d_%d_%d xmacro.vdda %s hold 0 cell_tie" $word $half $digit $high]
                puts $channel [format "STIEL_%d_%d_%d %s xmacro.vssa hold 0 cell_tie" $word $half $digit $low]
            }
        }
    }

    # sleep holds
    puts $channel "\n* Holds of the rails and of every node of the driver domain at the balance, open until the deck closes them"
    foreach {name node} [holds] {
        puts $channel [format "VF%s f_%s 0 dc 0" $name $name]
        puts $channel [format "RF%s %s f_%s 1e15" $name $node $name]
    }

    # writes: the complement of each word, then its entry
    puts $channel "\n* Writes at tw1 to tw4: [lindex $words 0] and [lindex $words 1] with their complements, then their entries"
    set first  [cells [dict get $pattern [lindex $words 0]]]
    set second [cells [dict get $pattern [lindex $words 1]]]
    set order [list $first $second $first $second]
    set invert {1 1 0 0}
    for {set digit 0} {$digit < 16} {incr digit} {
        foreach half {1 2} {
            set levels {}
            foreach bits $order flip $invert {
                set bit [lindex $bits $digit [expr {$half - 1}]]
                lappend levels [expr {$flip ? !$bit : $bit}]
            }
            puts $channel [format "VDATA%d_%d data%d_%d_s 0 %s" $half $digit $half $digit \
                [steps 0 {tw1 tw2 tw3 tw4} $levels]]
        }
    }
    foreach word $words slots {{1 3} {2 4}} {
        set points {0 0}
        foreach slot $slots {
            lappend points "{tw$slot+twl}" 0 "{tw$slot+twl+50p}" "{vdd}" \
                "{tw$slot+twl+twh}" "{vdd}" "{tw$slot+twl+twh+50p}" 0
        }
        puts $channel [format "VWLIN_%d wlin_%d_s 0 pwl(%s)" $word $word [join $points]]
    }

    # keys
    puts $channel "\n* Keys at ts1 to ts4, every search line low before"
    for {set digit 0} {$digit < 16} {incr digit} {
        foreach half {1 2} {
            set levels {}
            foreach key $keys {
                lappend levels [lindex [lines $key $digit] [expr {$half - 1}]]
            }
            puts $channel [format "VSLIN%d_%d slin%d_%d_s 0 %s" $half $digit $half $digit \
                [steps 0 {ts1 ts2 ts3 ts4} $levels]]
        }
    }

    # expected flags
    puts $channel "\n* Expected MLSO of word w in search n, 1 for a match"
    set search 0
    foreach key $keys {
        incr search
        dict for {word digits} $pattern {
            puts $channel [format ".csparam expect_%d_%d = %d" $search $word [matches [cells $digits] $key]]
        }
    }
    close $channel
}

proc sleep_vectors::main {arguments} {
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh tools/sleep_vectors.tcl ?OUTPUT?"
        return 2
    }
    set output [expr {[llength $arguments] ? [lindex $arguments 0] : "build/sleep_vectors.spice"}]
    if {[catch {write $output} message]} {
        puts stderr "sleep_vectors: $message"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [sleep_vectors::main $::argv]
}
