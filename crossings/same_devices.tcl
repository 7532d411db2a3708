# =============================================================================
# same_devices.tcl  Compare the devices of two extracted netlists of a cell
# =============================================================================
# tclsh crossings/same_devices.tcl CELL REFERENCE.spice OTHER.spice
#
# Each transistor is reduced to its model, w, l and the port nets on its four
# terminals (an inner net reads *), and the two sorted lists must be equal.
# The cap-corner netlists are checked so against signoff's own extraction of
# the same layout.

proc devices {file} {
    set channel [open $file]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set ports {}
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            set ports [lrange $words 2 end]
        } elseif {[string match X* [lindex $words 0]]} {
            set size {}
            foreach word [lrange $words 6 end] {
                if {[regexp {^(w|l)=(.*)$} $word -> key value]} {dict set size $key $value}
            }
            if {![dict exists $size w] || ![dict exists $size l]} {
                error "$file: no w or l in: $line"
            }
            set nets {}
            foreach net [lrange $words 1 4] {
                lappend nets [expr {$net in $ports ? $net : "*"}]
            }
            lappend found [list [lindex $words 5] [dict get $size w] [dict get $size l] {*}$nets]
        }
    }
    if {$ports eq {}} {error "$file: no .subckt line"}
    return [lsort $found]
}

lassign $argv cell reference other
if {$other eq ""} {
    puts stderr "usage: tclsh crossings/same_devices.tcl CELL REFERENCE OTHER"
    exit 2
}
set a [devices $reference]
set b [devices $other]
if {$a ne $b} {
    puts "$cell: $other differs from $reference ([llength $b] against [llength $a] devices)"
    exit 1
}
puts "$cell: $other holds the same [llength $a] devices as $reference"
