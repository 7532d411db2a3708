# =============================================================================
# sleep_vectors.test  tcltest cases for tools/sleep_vectors.tcl
# =============================================================================
# Run with: tclsh tests/sleep_vectors.test
# The ternary rules and the check that the four keys reach every cell of
# the written words, with known answers worked by hand from the digit coding.

package require Tcl 8.6
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools sleep_vectors.tcl]

# a word of 16 digits, digit 15 first
proc word {digits} {
    return [sleep_vectors::cells [split $digits ""]]
}

# -----------------------------------------------------------------------------
# Ternary rules
# -----------------------------------------------------------------------------

test vectors-1.1 {a word of don't-care digits matches any key} -body {
    set bits [word xxxxxxxxxxxxxxxx]
    list [sleep_vectors::matches $bits 0000000000000000] \
        [sleep_vectors::matches $bits 1111111111111111] \
        [sleep_vectors::matches $bits mmmmmmmmmmmmmmmm]
} -result {1 1 1}

test vectors-1.2 {a stored 0 misses key 1 in that digit only} -body {
    set bits [word xxxxxxxxxxxx0xxx]
    list [sleep_vectors::matches $bits 0000000000000000] \
        [sleep_vectors::matches $bits 0000000000001000] \
        [sleep_vectors::matches $bits 0001000000000000]
} -result {1 0 1}

test vectors-1.3 {an invalid digit conducts unless its key digit is masked} -body {
    set bits [word ixxxxxxxxxxxxxxx]
    list [sleep_vectors::matches $bits 0000000000000000] \
        [sleep_vectors::matches $bits 1000000000000000] \
        [sleep_vectors::matches $bits m000000000000000]
} -result {0 0 1}

test vectors-1.4 {digit 0 is the last character of the word} -body {
    lindex [word xxxxxxxxxxxxxxx1] 0
} -result {1 0}

test vectors-1.5 {an unknown digit fails} -body {
    word xxxxxxxxxxxxxxx2
} -returnCodes error -match glob -result {digit 2 is not*}

# -----------------------------------------------------------------------------
# Keys against the written cells
# -----------------------------------------------------------------------------

test vectors-2.1 {the four keys reach every cell of both written words} -body {
    set pattern [sleep_vectors::pattern]
    set missed {}
    foreach word {5 10} {
        lappend missed [sleep_vectors::unreached [sleep_vectors::cells [dict get $pattern $word]] \
            $sleep_vectors::keys]
    }
    set missed
} -result {{} {}}

test vectors-2.2 {a match and a one-digit miss reach only the cells that they compare} -body {
    # Key 0 compares every D1, and the miss in digit 3 compares D2 of digit 3
    # alone: the D2 cells of the other 15 digits stay unreached.
    set missed [sleep_vectors::unreached [word xxxxxxxxxxxx0xxx] {0000000000000000 0000000000001000}]
    list [llength $missed] [lsearch -exact $missed {3 2}] [lsearch -exact $missed {0 2}] [lsearch -exact $missed {0 1}]
} -result {15 -1 0 -1}

test vectors-2.3 {a cell compared only in a search with two misses is unreached} -body {
    # Digits 3 and 4 both miss key 1, so a flip of either D2 leaves a miss.
    set missed [sleep_vectors::unreached [word xxxxxxxxxxx00xxx] \
        {0000000000000000 0000000000011000 1111111111100111}]
    list [lsearch -exact $missed {3 2}] [lsearch -exact $missed {4 2}]
} -result {0 1}

test vectors-2.4 {the written words match exactly their own two keys} -body {
    set pattern [sleep_vectors::pattern]
    set flags {}
    foreach word {5 10} {
        set row {}
        foreach key $sleep_vectors::keys {
            lappend row [sleep_vectors::matches [sleep_vectors::cells [dict get $pattern $word]] $key]
        }
        lappend flags $row
    }
    set flags
} -result {{1 1 0 0} {0 0 1 1}}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

test vectors-3.1 {the file holds every cell, tie, hold and flag} -body {
    set path [file join [temporaryDirectory] sleep_vectors.spice]
    sleep_vectors::write $path
    set channel [open $path r]
    set text [read $channel]
    close $channel
    file delete $path
    list [regexp -all -line {^\.csparam stored_} $text] \
        [regexp -all -line {^STIE[HL]_} $text] [regexp -all -line {^RF} $text] \
        [regexp -all -line {^\.csparam expect_} $text] [regexp -all -line {^VDATA} $text] \
        [regexp -all -line {^VSLIN} $text] [regexp -all -line {^VWLIN} $text]
} -result {512 1024 323 64 32 32 2}

test vectors-3.2 {the tool fails when a key leaves a cell unreached} -setup {
    set saved $sleep_vectors::keys
    set sleep_vectors::keys [lrange $saved 0 2]
} -body {
    sleep_vectors::write [file join [temporaryDirectory] unused.spice]
} -cleanup {
    set sleep_vectors::keys $saved
    file delete [file join [temporaryDirectory] unused.spice]
} -returnCodes error -result {the keys do not reach cells (digit half) 3 2 of word 5}

cleanupTests
