# =============================================================================
# line_load.tcl  Line capacitance of drawn leaves and of benches
# =============================================================================

namespace eval line_load {}

# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------
# Enough of SPICE for capacitance: subcircuits with ports and default
# parameters, instances with their parameters, capacitors, the kit's
# cparasitic and .param lines. Every name is folded to lower case.

proc line_load::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> value suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {return [expr {double($value)}]}
    expr {$value * [dict get $scale [string tolower $suffix]]}
}

# Value of a parameter or of a {...} expression in the scope's parameters
proc line_load::value {text params} {
    set text [string trim [string tolower $text] "{}'\" "]
    if {![catch {number $text} value]} {return $value}
    set text [regsub -all {([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])\M} $text {[number \1\2]}]
    foreach name [lsort -decreasing -command {apply {{a b} {expr {[string length $a] - [string length $b]}}}} [dict keys $params]] {
        set text [regsub -all "\\m$name\\M" $text [dict get $params $name]]
    }
    if {[catch {expr [subst -nobackslashes -novariables $text]} value]} {
        error "cannot evaluate '$text'"
    }
    return $value
}

proc line_load::assignments {words} {
    set found {}
    foreach word [regexp -all -inline {\S+\s*=\s*(?:\{[^\}]*\}|\S+)} [join $words " "]] {
        regexp {^(\S+?)\s*=\s*(.*)$} $word -> key value
        dict set found [string tolower $key] $value
    }
    return $found
}

proc line_load::read_netlist {file} {
    set channel [open $file]
    set lines {}
    foreach line [split [read $channel] \n] {
        set line [string trim [lindex [split $line ";$"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {error "$file: continuation with no line before it"}
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel

    set netlist [dict create subckts {} top {} params {}]
    set scope ""
    set elements {}
    set top {}
    foreach line $lines {
        set line [string tolower $line]
        regsub -all {\s*=\s*} $line {=} line
        set words [regexp -all -inline {\{[^\}]*\}|\S+} $line]
        set first [lindex $words 0]
        switch -glob -- $first {
            .subckt {
                if {$scope ne ""} {error "$file: .subckt [lindex $words 1] inside $scope, which has no .ends"}
                set scope [lindex $words 1]
                set ports {}
                set defaults {}
                foreach word [lrange $words 2 end] {
                    if {[string match *=* $word]} {
                        dict set defaults {*}[split $word =]
                    } else {
                        lappend ports $word
                    }
                }
                set elements {}
            }
            .ends {
                if {$scope eq ""} {error "$file: .ends with no .subckt"}
                dict set netlist subckts $scope [dict create ports $ports defaults $defaults elements $elements]
                set scope ""
                set elements {}
            }
            .param {
                set target [expr {$scope eq "" ? "global" : "local"}]
                foreach word [lrange $words 1 end] {
                    lassign [split $word =] key value
                    if {$target eq "global"} {
                        dict set netlist params $key $value
                    } else {
                        lappend elements [list P $key $value]
                    }
                }
            }
            .* {}
            c* {
                lappend elements [list C [lrange $words 1 2] [lindex $words 3]]
            }
            x* {
                set nodes {}
                set params {}
                foreach word [lrange $words 1 end] {
                    if {[string match *=* $word]} {
                        dict set params {*}[split $word =]
                    } else {
                        lappend nodes $word
                    }
                }
                lappend elements [list X [lrange $nodes 0 end-1] [lindex $nodes end] $params $first]
            }
        }
        if {$scope eq "" && ![string match .* $first]} {
            lappend top {*}$elements
            set elements {}
        }
    }
    if {$scope ne ""} {error "$file: .subckt $scope has no .ends"}
    dict set netlist top $top
    return $netlist
}

# -----------------------------------------------------------------------------
# Capacitance of one net
# -----------------------------------------------------------------------------
# Sums every capacitor and cparasitic with one terminal on the net, the
# coupling to other nets included, through the whole hierarchy under the
# top level. A net is named by its hierarchical path (xmacro.sl1_0), which
# is where it is first declared. Device capacitances are not counted.

proc line_load::walk {netlist globals elements map path params target} {
    set total 0.0
    foreach element $elements {
        if {[lindex $element 0] eq "P"} {
            dict set params [lindex $element 1] [value [lindex $element 2] $params]
        }
    }
    foreach element $elements {
        switch [lindex $element 0] {
            C {
                lassign $element - nodes text
                set ends [lmap node $nodes {resolve $map $path $node}]
                if {([lindex $ends 0] eq $target) != ([lindex $ends 1] eq $target)} {
                    set total [expr {$total + [value $text $params]}]
                }
            }
            X {
                lassign $element - nodes name given instance
                if {$name eq "cparasitic"} {
                    set ends [lmap node $nodes {resolve $map $path $node}]
                    if {([lindex $ends 0] eq $target) != ([lindex $ends 1] eq $target)} {
                        set total [expr {$total + [value [dict get $given c] $params]}]
                    }
                    continue
                }
                if {![dict exists $netlist subckts $name]} continue
                set child [dict get $netlist subckts $name]
                set ports [dict get $child ports]
                if {[llength $ports] != [llength $nodes]} {
                    error "$path$instance: $name has [llength $ports] ports, the instance [llength $nodes] nodes"
                }
                set inner $globals
                dict for {key text} [dict get $child defaults] {dict set inner $key [value $text $params]}
                dict for {key text} $given {dict set inner $key [value $text $params]}
                set below {}
                foreach port $ports node $nodes {
                    dict set below $port [resolve $map $path $node]
                }
                set total [expr {$total + [walk $netlist $globals [dict get $child elements] $below "$path$instance." $inner $target]}]
            }
        }
    }
    return $total
}

proc line_load::resolve {map path node} {
    if {$node in {0 gnd}} {return 0}
    if {[dict exists $map $node]} {return [dict get $map $node]}
    return $path$node
}

proc line_load::carried {netlist net} {
    set params {}
    dict for {key text} [dict get $netlist params] {
        if {[catch {dict set params $key [value $text $params]}]} continue
    }
    walk $netlist $params [dict get $netlist top] {} "" $params [string tolower $net]
}

# Capacitance on each port of a leaf's extracted netlist
proc line_load::port_caps {file cell} {
    set netlist [read_netlist $file]
    if {![dict exists $netlist subckts $cell]} {error "$file holds no subcircuit $cell"}
    set ports [dict get $netlist subckts $cell ports]
    set nodes [lmap port $ports {string cat n_ $port}]
    dict set netlist top [list [list X $nodes $cell {} x0]]
    set caps {}
    foreach port $ports node $nodes {
        dict set caps $port [carried $netlist $node]
    }
    return $caps
}

# -----------------------------------------------------------------------------
# Shares of one word row
# -----------------------------------------------------------------------------
# The wire capacitance that one row's leaves put on each line it crosses:
# the cell pair's and the compare band's share of a search and a bit line,
# averaged over the digits, and the sense column's share of each control
# line, amplifier and filler together.

proc line_load::shares {directory} {
    foreach cell {cell_pair word_sense sense_filler} {
        set file [file join $directory $cell.spice]
        if {![file exists $file]} {error "no extracted netlist $file"}
        set caps($cell) [port_caps $file $cell]
    }
    set mean {apply {{caps names} {
        set sum 0.0
        foreach name $names {set sum [expr {$sum + [dict get $caps $name]}]}
        expr {$sum / [llength $names]}
    }}}
    set digits {}
    for {set digit 0} {$digit < 16} {incr digit} {lappend digits $digit}
    dict set shares pair_sl [{*}$mean $caps(cell_pair) {sl1 sl2}]
    dict set shares pair_bl [{*}$mean $caps(cell_pair) {bl1 blb1 bl2 blb2}]
    dict set shares band_sl [{*}$mean $caps(word_sense) [concat \
        [lmap digit $digits {string cat sl1_ $digit}] [lmap digit $digits {string cat sl2_ $digit}]]]
    dict set shares band_bl [{*}$mean $caps(word_sense) [concat {*}[lmap line {bl1 blb1 bl2 blb2} {
        lmap digit $digits {string cat ${line}_ $digit}}]]]
    foreach net {mlen_b mlrst mloff sleep_b} {
        dict set shares amp_$net [expr {[dict get $caps(word_sense) $net] + [dict get $caps(sense_filler) $net]}]
    }
    return $shares
}

# -----------------------------------------------------------------------------
# load_word.spice
# -----------------------------------------------------------------------------

proc line_load::wrap {words} {
    set lines {}
    set line "+"
    foreach word $words {
        if {[string length "$line $word"] > 78} {
            lappend lines $line
            set line "+"
        }
        append line " $word"
    }
    lappend lines $line
    join $lines \n
}

proc line_load::lines {} {
    set digits {}
    for {set digit 0} {$digit < 16} {incr digit} {lappend digits $digit}
    set sl [concat [lmap d $digits {string cat SL1_ $d}] [lmap d $digits {string cat SL2_ $d}]]
    set bl [concat {*}[lmap line {BL1 BLB1 BL2 BLB2} {lmap d $digits {string cat ${line}_ $d}}]]
    list $sl $bl
}

proc line_load::load_word {shares run} {
    lassign [lines] sl bl
    set fF [dict map {key value} $shares {format %.3ff [expr {$value * 1e15}]}]
    set out {}
    lappend out "* [string repeat = 77]" \
        "* load_word.spice  Line loads of rows a bench does not hold" \
        "* [string repeat = 77]" \
        "* Generated by tools/line_load.tcl (make load-word) from the leaves as" \
        "* Magic extracted them in $run. Do not edit." \
        "" \
        "* wire share of one row" \
        ".param pair_sl=[dict get $fF pair_sl] pair_bl=[dict get $fF pair_bl]" \
        "+ band_sl=[dict get $fF band_sl] band_bl=[dict get $fF band_bl]" \
        "+ amp_mlen_b=[dict get $fF amp_mlen_b] amp_mlrst=[dict get $fF amp_mlrst]" \
        "+ amp_mloff=[dict get $fF amp_mloff] amp_sleep_b=[dict get $fF amp_sleep_b]" \
        "" \
        "* [string repeat - 77]" \
        "* Word rows" \
        "* [string repeat - 77]" \
        "* Gates of one word row's compare stacks and sense amplifier control, and" \
        "* the row's share of every line that crosses it, times the words stood in" \
        "* for. One device of words times the width carries the gate load of as" \
        "* many, within 0.5% at tt." \
        "" \
        ".subckt load_word" \
        [wrap [concat {MLEN_B MLOFF MLRST SLEEP_B VDD VSS} $sl $bl words=1]] \
        "" \
        "* sense amplifier control gates" \
        "XMPE VDD MLEN_B VDD VDD sg13_lv_pmos w=\{2.0u*words\} l=0.13u" \
        "XMPO VDD MLOFF  VDD VDD sg13_lv_pmos w=\{1.5u*words\} l=0.13u" \
        "XMNR VSS MLRST  VSS VSS sg13_lv_nmos w=\{0.5u*words\} l=0.13u" \
        "XMNT VSS MLRST  VSS VSS sg13_lv_nmos w=\{0.3u*words\} l=0.13u" \
        "" \
        "* search-line gates, one compare SL device a line"
    foreach net $sl {
        lappend out [format "%-9s%-11s VSS VSS sg13_lv_nmos w=\{0.4u*words\} l=0.13u" XM$net "VSS $net"]
    }
    lappend out "" "* control lines"
    foreach net {MLEN_B MLOFF MLRST SLEEP_B} {
        lappend out [format "%-10s%-8s VSS cparasitic c=\{amp_%s*words\}" XC$net $net [string tolower $net]]
    }
    lappend out "" "* search lines"
    foreach net $sl {
        lappend out [format "%-10s%-8s VSS cparasitic c=\{(pair_sl+band_sl)*words\}" XC$net $net]
    }
    lappend out "" "* bit lines, wire and one access drain a line" \
        "* 0.28 fF is the drain of a 0.3/0.13 access nMOS with WL low, junction and" \
        "* gate overlap, averaged over a 0 to 1.2 V swing in a tt transient."
    foreach net $bl {
        lappend out [format "%-10s%-8s VSS cparasitic c=\{(pair_bl+band_bl+0.28f)*words\}" XC$net $net]
    }
    lappend out "" ".ends load_word" "" \
        "* [string repeat - 77]" \
        "* Cell pairs alone" \
        "* [string repeat - 77]" \
        "* The cell pairs' share of the search and bit lines, for a word row whose" \
        "* compare band a bench holds without its cells." \
        "" \
        ".subckt load_pairs" \
        [wrap [concat VSS $sl $bl rows=1]] \
        ""
    foreach net $sl {
        lappend out [format "%-10s%-8s VSS cparasitic c=\{pair_sl*rows\}" XC$net $net]
    }
    foreach net $bl {
        lappend out [format "%-10s%-8s VSS cparasitic c=\{(pair_bl+0.28f)*rows\}" XC$net $net]
    }
    lappend out "" ".ends load_pairs" ""
    join $out \n
}

# The committed shares against a new extraction, to 0.01 fF
proc line_load::check_load {file directory} {
    set netlist [read_netlist $file]
    set shares [shares $directory]
    set moved {}
    dict for {key value} $shares {
        if {![dict exists $netlist params $key]} {
            lappend moved "$key has no value in $file"
            continue
        }
        set committed [value [dict get $netlist params $key] {}]
        if {abs($committed - $value) > 0.01e-15} {
            lappend moved [format "%s %.3f fF in %s, %.3f fF extracted" $key [expr {$committed * 1e15}] $file [expr {$value * 1e15}]]
        }
    }
    return $moved
}

# -----------------------------------------------------------------------------
# Benches against the whole macro
# -----------------------------------------------------------------------------
# The wire capacitance on one search line, one bit line and MLEN_B as the
# sense, function and power runs at tt hold them, and as the macro alone
# holds them: tcam16x16 built from the power run's extracted leaves with
# nothing of the bench around it. The sense deck holds its bit lines at a
# source, so it carries none of them.

# A run folder's deck with the extracted leaves that it includes: signoff
# writes run.sp with `.include cells.spice` ahead of the project's netlists,
# so ngspice keeps the extracted definition of a leaf that both hold, and so
# does this reader. The kit's model and cell files are not read; they hold
# devices, and no wire of the macro.
proc line_load::run_netlist {folder} {
    set deck [file join $folder run.sp]
    set cells [file join $folder cells.spice]
    foreach file [list $deck $cells] {
        if {![file exists $file]} {error "no $file"}
    }
    set netlist [read_netlist $deck]
    set extracted [read_netlist $cells]
    dict for {name subckt} [dict get $extracted subckts] {
        dict set netlist subckts $name $subckt
    }
    return $netlist
}

proc line_load::compare {spec} {
    set nets {
        sense    {sl1_0 - mlen_b}
        function {sl1_0 bl1_0 mlen_b}
        power    {xmacro.sl1_0 xmacro.bl1_0 xmacro.mlen_b}
    }
    set table {}
    dict for {bench names} $nets {
        set folder [file join $spec $bench tt]
        if {![file isdirectory $folder]} {error "no run of bench $bench at tt: $folder"}
        set netlist [run_netlist $folder]
        if {$bench eq "power"} {
            set macro $netlist
            set ports [dict get $netlist subckts tcam16x16_domains ports]
            dict set macro top [list [list X $ports tcam16x16_domains {} xmacro]]
            dict set table macro [lmap name $names {carried $macro $name}]
        }
        dict set table $bench [lmap name $names {
            expr {$name eq "-" ? "-" : [carried $netlist $name]}
        }]
    }
    dict for {bench values} $table {
        foreach value $values name {SL1_0 BL1_0 MLEN_B} {
            if {$value ne "-" && $value <= 0} {error "$bench: $name carries no capacitor"}
        }
    }
    set lines [list [format "%-10s %10s %10s %10s" "" "SL1_0" "BL1_0" "MLEN_B"]]
    foreach bench {sense function power macro} {
        set row [format "%-10s" $bench]
        foreach value [dict get $table $bench] {
            append row [expr {$value eq "-" ? [format " %10s" "at a source"] : [format " %7.2f fF" [expr {$value * 1e15}]]}]
        }
        lappend lines $row
    }
    join $lines \n
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "line_load.tcl"} {
    set usage "usage: tclsh tools/line_load.tcl write OUTPUT EXTRACTED RUN | check FILE EXTRACTED | carried DECK NET ... | compare SPEC"
    if {[catch {
        switch -- [lindex $argv 0] {
            write {
                if {$argc != 4} {error $usage}
                lassign [lrange $argv 1 end] output directory run
                set channel [open $output w]
                puts -nonewline $channel [line_load::load_word [line_load::shares $directory] $run]
                close $channel
            }
            check {
                if {$argc != 3} {error $usage}
                set moved [line_load::check_load {*}[lrange $argv 1 end]]
                if {[llength $moved]} {
                    puts stderr "load_word no longer matches the extracted leaves (make load-word):"
                    foreach line $moved {puts stderr "  $line"}
                    exit 1
                }
                puts "load_word matches the extracted leaves"
            }
            carried {
                if {$argc < 3} {error $usage}
                set netlist [line_load::read_netlist [lindex $argv 1]]
                foreach net [lrange $argv 2 end] {
                    puts [format "%s = %.2f fF" $net [expr {[line_load::carried $netlist $net] * 1e15}]]
                }
            }
            compare {
                if {$argc != 2} {error $usage}
                puts "Wire capacitance of three lines, device capacitance excluded:"
                puts [line_load::compare [lindex $argv 1]]
            }
            default {error $usage}
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
