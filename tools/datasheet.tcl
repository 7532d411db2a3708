# =============================================================================
# datasheet.tcl  Datasheet tables from sign-off runs, and their drift check
# =============================================================================
# Usage:
#   tclsh tools/datasheet.tcl write TABLES OUTDIR -run DESCRIPTION ?option ...?
#   tclsh tools/datasheet.tcl check TABLES OUTDIR ?option ...?
#
# check regenerates the tables in memory and fails on any line that differs
# from the committed file. A value prints the same exactly when it lies
# within half a unit of its last printed digit, so comparing the printed
# text is comparing within the printed precision.

package require Tcl 8.6

namespace eval datasheet {
    variable configs {}
    variable enabled {}
    variable tables  {}
    variable build   ""
    variable values  {}
    variable csv_cache   {}
    variable rows_cache  {}
    variable header "row,where,value,unit,netlist"
    variable run_tag ".. Run: "
}

# -----------------------------------------------------------------------------
# Definition commands
# -----------------------------------------------------------------------------

# config NAME TOML RUNDIR ?-netlist LABEL?
# Without -netlist, a row's netlist is read from its bench's run folders.
proc datasheet::config {name toml rundir args} {
    variable configs
    set netlist runs
    foreach {key value} $args {
        switch -- $key {
            -netlist { set netlist $value }
            default  { error "config $name: unknown option $key" }
        }
    }
    dict set configs $name [dict create toml $toml rundir $rundir netlist $netlist]
}

proc datasheet::groups {args} {
    variable enabled
    set enabled $args
}

# table FILE TITLE ?-corners LIST? ?-group GROUP? ?-off TEXT? BODY
proc datasheet::table {file title args} {
    variable tables
    variable current
    set body [lindex $args end]
    set options [lrange $args 0 end-1]
    variable definitions
    set table [dict create file $file title $title corners {} group "" off "" lines {} \
        definitions $definitions]
    foreach {key value} $options {
        switch -- $key {
            -corners { dict set table corners $value }
            -group   { dict set table group $value }
            -off     { dict set table off $value }
            default  { error "table $file: unknown option $key" }
        }
    }
    set current $table
    namespace eval ::datasheet::definitions $body
    lappend tables $current
    unset current
}

# line LABEL REFERENCE FORMAT UNIT LIMIT ?-at CORNERS? ?-group GROUP? ?-netlist LABEL?
proc datasheet::line {label reference format unit limit args} {
    variable current
    if {![info exists current]} {
        error "line outside a table: $label"
    }
    set line [dict create label $label reference $reference format $format \
        unit $unit limit $limit at {} group "" netlist ""]
    foreach {key value} $args {
        switch -- $key {
            -at      { dict set line at $value }
            -group   { dict set line group $value }
            -netlist { dict set line netlist $value }
            default  { error "line $label: unknown option $key" }
        }
    }
    if {[dict get $current corners] eq {} && [llength [dict get $line at]] != 1} {
        error "line $label: a table without -corners needs exactly one corner in -at"
    }
    dict lappend current lines $line
}

proc datasheet::load_definitions {path} {
    variable definitions $path
    if {![file readable $path]} {
        error "no table definitions: $path"
    }
    namespace eval ::datasheet::definitions {
        namespace path ::datasheet
    }
    namespace eval ::datasheet::definitions [list source $path]
}

proc datasheet::enabled {group} {
    variable enabled
    return [expr {$group eq "" || $group in $enabled}]
}

# -----------------------------------------------------------------------------
# Run data
# -----------------------------------------------------------------------------

proc datasheet::rundir {config} {
    variable configs
    variable build
    if {![dict exists $configs $config]} {
        error "no config named $config"
    }
    set dir [dict get $configs $config rundir]
    if {$build ne "" && [string match build/* $dir]} {
        set dir [file join $build [string range $dir 6 end]]
    }
    return $dir
}

# Splits one CSV line, with quoted fields and doubled quotes inside them.
proc datasheet::split_csv {text} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $text]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $text $index]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $text [expr {$index + 1}]] eq "\""} {
                    append field \"
                    incr index
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            if {$field ne ""} {
                error "quote inside a field"
            }
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unterminated quote"
    }
    lappend fields $field
    return $fields
}

# Returns a dict of "row corner" to {value unit}. Every line must parse. A
# sample statistic's where reads "ss_cold, mean of 30 samples", and its
# corner is the part before the comma.
proc datasheet::read_values {config} {
    variable csv_cache
    variable header
    variable values
    if {[dict exists $csv_cache $config]} {
        return [dict get $csv_cache $config]
    }
    if {[dict exists $values $config]} {
        set path [dict get $values $config]
    } else {
        set path [file join [rundir $config] spec values.csv]
    }
    if {![file readable $path]} {
        error "no values.csv of $config: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    if {![string match *\n $text]} {
        error "$path: last line is not terminated, the file looks truncated"
    }
    set lines [split [string trimright $text \n] \n]
    if {[string trim [lindex $lines 0]] ne $header} {
        error "$path: header is not $header"
    }
    set rows {}
    set number 1
    foreach text_line [lrange $lines 1 end] {
        incr number
        if {[catch {split_csv [string trimright $text_line \r]} fields] || [llength $fields] != 5} {
            error "$path:$number: unparsed line [list $text_line]"
        }
        lassign $fields row where value unit
        set where [string trim [lindex [split $where ,] 0]]
        if {$row eq "" || $where eq "" || ![string is double -strict $value]
            || [string is alpha $value] || [string match -nocase *inf* $value]} {
            error "$path:$number: unparsed line [list $text_line]"
        }
        if {[dict exists $rows [list $row $where]]} {
            error "$path:$number: row $row at $where given twice"
        }
        dict set rows [list $row $where] [list $value $unit]
    }
    dict set csv_cache $config $rows
    return $rows
}

# Row name to figure, from the [[spec]] tables of a configuration and the
# files it includes.
proc datasheet::read_rows {toml} {
    variable rows_cache
    if {[dict exists $rows_cache $toml]} {
        return [dict get $rows_cache $toml]
    }
    if {![file readable $toml]} {
        error "no configuration $toml"
    }
    set channel [open $toml r]
    set lines [split [read $channel] \n]
    close $channel

    set rows {}
    set section ""
    set name ""
    set figure ""
    foreach text [concat $lines [list {[[end]]}]] {
        set text [string trim $text]
        if {[regexp {^\[\[?([a-z_]+)\]?\]} $text -> next]} {
            if {$section eq "spec"} {
                if {$name eq "" || $figure eq ""} {
                    error "$toml: a \[\[spec\]\] without name or figure"
                }
                dict set rows $name $figure
            }
            set section $next
            set name ""
            set figure ""
            continue
        }
        if {$section eq "" && [regexp {^include\s*=\s*"([^"]+)"} $text -> included]} {
            set rows [dict merge $rows [read_rows $included]]
        }
        if {$section eq "spec"} {
            regexp {^name\s*=\s*"([^"]+)"} $text -> name
            regexp {^figure\s*=\s*"([^"]+)"} $text -> figure
        }
    }
    dict set rows_cache $toml $rows
    return $rows
}

# Netlist of one run folder: extracted when every drawn cell that it holds
# is extracted, schematic when it holds none extracted. The write bench holds
# word_sense alone.
proc datasheet::folder_netlist {folder} {
    set path [file join $folder cells.spice]
    if {![file readable $path]} {
        error "no cells.spice in $folder"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set extracted 0
    set schematic 0
    foreach cell {word_sense dummy_sense} {
        if {[regexp -line "^\\* $cell, extracted by " $text]} {
            incr extracted
        } elseif {[regexp -line "^\\* $cell\\s*$" $text]} {
            incr schematic
        }
    }
    if {$extracted && $schematic} {
        error "$path: one drawn cell extracted and one not"
    }
    return [expr {$extracted ? "extracted" : "schematic"}]
}

proc datasheet::netlist {config row where} {
    variable configs
    set rule [dict get $configs $config netlist]
    if {$rule ne "runs"} {
        return $rule
    }
    set rows [read_rows [dict get $configs $config toml]]
    if {![dict exists $rows $row]} {
        error "row $row is not in [dict get $configs $config toml]"
    }
    set bench [lindex [split [dict get $rows $row] .] 0]
    set base [file join [rundir $config] spec $bench]
    set folders [glob -nocomplain -types d [file join $base $where] [file join $base ${where}_sample_*]]
    if {$folders eq {}} {
        error "no run folder of bench $bench at $where under $base"
    }
    set found {}
    foreach folder [lsort $folders] {
        set label [folder_netlist $folder]
        if {$label ni $found} {
            lappend found $label
        }
    }
    if {[llength $found] != 1} {
        error "bench $bench at $where ran on mixed netlists: $found"
    }
    return [lindex $found 0]
}

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

# A reference is config:row or config:bench.figure, or an expression of
# such terms. A figure names the one row of the configuration that reads it.
proc datasheet::terms {reference} {
    return [regexp -all -inline {[a-z][a-z0-9_]*:[A-Za-z0-9_.]+} $reference]
}

proc datasheet::resolve {config row} {
    variable configs
    if {![string match *.* $row]} {
        return $row
    }
    set toml [dict get $configs $config toml]
    set names {}
    dict for {name figure} [read_rows $toml] {
        if {$figure eq $row} {
            lappend names $name
        }
    }
    if {[llength $names] != 1} {
        error "figure $row is read by [llength $names] rows of $toml, not one: $names"
    }
    return [lindex $names 0]
}

# Returns {text netlist}; fails when a row is missing or its unit differs.
proc datasheet::cell {line where} {
    set reference [dict get $line reference]
    set terms [terms $reference]
    if {$terms eq {}} {
        error "line [dict get $line label]: no config:row in [list $reference]"
    }
    set expression $reference
    set netlists {}
    foreach term [lsort -unique $terms] {
        lassign [split $term :] config row
        if {![dict exists $::datasheet::configs $config]} {
            error "no config named $config"
        }
        set row [resolve $config $row]
        set values [read_values $config]
        if {![dict exists $values [list $row $where]]} {
            error "no row $row at $where in the values of $config"
        }
        lassign [dict get $values [list $row $where]] value unit
        if {$unit ne [dict get $line unit]} {
            error "row $row at $where is in [list $unit], the table expects [list [dict get $line unit]]"
        }
        set expression [string map [list $term ($value)] $expression]
        if {[dict get $line netlist] eq ""} {
            set label [netlist $config $row $where]
        } else {
            set label [dict get $line netlist]
        }
        if {$label ni $netlists} {
            lappend netlists $label
        }
    }
    set result [expr $expression]
    set text [format [dict get $line format] $result]
    if {$text eq "-0" || [regexp {^-0\.0*$} $text]} {
        set text [string range $text 1 end]
    }
    return [list $text $netlists]
}

proc datasheet::row_label {line} {
    set text [dict get $line reference]
    foreach term [terms $text] {
        lassign [split $term :] config row
        set text [string map [list $term [resolve $config $row]] $text]
    }
    return [string map {" * " " x "} $text]
}

# -----------------------------------------------------------------------------
# Rendering
# -----------------------------------------------------------------------------
# Each table is a list of {text label} lines, label naming the cell that the
# line holds so that the check can say which figure drifted.

proc datasheet::item {text {label ""} {first 0}} {
    set mark [expr {$first ? "   * - " : "     - "}]
    return [list "$mark$text" $label]
}

proc datasheet::render {table run} {
    variable run_tag
    set file [dict get $table file]
    set out {}
    set rule ".. [string repeat = 76]"
    lappend out [list $rule ""]
    lappend out [list ".. $file.rst  [dict get $table title]" ""]
    lappend out [list $rule ""]
    lappend out [list ".. Generated by tools/datasheet.tcl from [dict get $table definitions]. Do not edit." ""]
    lappend out [list "$run_tag$run" "@run:[string trimright $run_tag]"]
    lappend out [list "" ""]

    if {![enabled [dict get $table group]]} {
        lappend out [list [dict get $table off] ""]
        return $out
    }

    set corners [dict get $table corners]
    set lines {}
    foreach line [dict get $table lines] {
        if {[enabled [dict get $line group]]} {
            lappend lines $line
        }
    }
    if {$lines eq {}} {
        error "table $file has no line switched on"
    }

    set caption ".. list-table:: [dict get $table title]"
    lappend out [list "$caption ($run)" "@run:$caption"]
    lappend out [list "   :header-rows: 1" ""]
    lappend out [list "" ""]
    if {$corners ne {}} {
        set heads [concat {Parameter Row} $corners {Unit Limit Netlist}]
    } else {
        set heads {Parameter Row Corner Value Unit Limit Netlist}
    }
    set first 1
    foreach head $heads {
        lappend out [item $head "" $first]
        set first 0
    }

    foreach line $lines {
        set label [dict get $line label]
        set netlists {}
        set texts {}
        if {$corners ne {}} {
            set at [dict get $line at]
            foreach corner $corners {
                if {$at ne {} && $corner ni $at} {
                    lappend texts [list "" ""]
                    continue
                }
                lassign [cell $line $corner] text found
                lappend texts [list $text "$label at $corner"]
                foreach name $found {
                    if {$name ni $netlists} { lappend netlists $name }
                }
            }
        } else {
            set corner [lindex [dict get $line at] 0]
            lassign [cell $line $corner] text netlists
            set texts [list [list $corner ""] [list $text "$label at $corner"]]
        }
        lappend out [item $label "" 1]
        lappend out [item [row_label $line]]
        foreach pair $texts {
            lappend out [item {*}$pair]
        }
        lappend out [item [dict get $line unit]]
        lappend out [item [dict get $line limit]]
        lappend out [item [join $netlists " and "] "$label, netlist"]
    }
    return $out
}

proc datasheet::text_of {rendered} {
    set lines {}
    foreach pair $rendered {
        lappend lines [string trimright [lindex $pair 0]]
    }
    return "[join $lines \n]\n"
}

# -----------------------------------------------------------------------------
# Write and check
# -----------------------------------------------------------------------------

proc datasheet::write {outdir run} {
    variable tables
    # every table is rendered before any is written, so a missing row
    # leaves the committed tables as they were
    set texts {}
    foreach table $tables {
        lappend texts [dict get $table file] [text_of [render $table $run]]
    }
    file mkdir $outdir
    set written {}
    foreach {file text} $texts {
        set path [file join $outdir $file.rst]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        lappend written $path
    }
    return $written
}

# Returns a list of differences; empty when every committed cell matches.
proc datasheet::check {outdir} {
    variable tables
    variable run_tag
    set problems {}
    foreach table $tables {
        set rendered [render $table ""]
        set path [file join $outdir [dict get $table file].rst]
        if {![file readable $path]} {
            lappend problems "$path: no committed table"
            continue
        }
        set channel [open $path r]
        set committed [split [string trimright [read $channel] \n] \n]
        close $channel
        if {[llength $committed] != [llength $rendered]} {
            lappend problems "$path: [llength $committed] lines committed, [llength $rendered] generated"
            continue
        }
        set number 0
        foreach old $committed pair $rendered {
            incr number
            lassign $pair new label
            set new [string trimright $new]
            set old [string trimright $old]
            if {[string match @run:* $label]} {
                set prefix [string range $label 5 end]
                if {[string equal -length [string length $prefix] $prefix $old]} {
                    continue
                }
                set label "line"
            }
            if {$old ne $new} {
                if {$label eq ""} {
                    set label "line"
                }
                lappend problems "$path:$number: $label, committed [list [string trim $old { *-}]], run [list [string trim $new { *-}]]"
            }
        }
    }
    return $problems
}

proc datasheet::head_commit {} {
    if {[catch {exec git rev-parse --short HEAD} hash]} {
        error "no commit given and git gave none: $hash"
    }
    return [string trim $hash]
}

proc datasheet::main {arguments} {
    variable build
    variable values
    variable enabled
    if {[llength $arguments] < 3} {
        error "usage: datasheet.tcl write|check TABLES OUTDIR ?-run DESCRIPTION? ?-commit HASH? ?-build DIR? ?-values CONFIG=CSV? ?-on GROUP?"
    }
    lassign $arguments mode definitions outdir
    set run ""
    set commit ""
    set switched {}

    # -build DIR reads build/... under DIR, -values CONFIG=CSV reads one
    # configuration's rows from another file, and -on GROUP switches a group on
    foreach {key value} [lrange $arguments 3 end] {
        switch -- $key {
            -run    { set run $value }
            -commit { set commit $value }
            -build  { set build $value }
            -on     { lappend switched $value }
            -values {
                if {![regexp {^([a-z][a-z0-9_]*)=(.+)$} $value -> config path]} {
                    error "-values takes CONFIG=CSV, not $value"
                }
                dict set values $config $path
            }
            default { error "unknown option $key" }
        }
    }
    load_definitions $definitions
    lappend enabled {*}$switched

    switch -- $mode {
        write {
            if {$run eq ""} {
                error "write needs -run, the description of the run read"
            }
            if {$commit eq ""} {
                set commit [head_commit]
            }
            foreach path [write $outdir "$run, tables written at commit $commit"] {
                puts "wrote $path"
            }
        }
        check {
            set problems [check $outdir]
            if {$problems ne {}} {
                foreach problem $problems {
                    puts stderr $problem
                }
                error "[llength $problems] committed cells differ from the run"
            }
            puts "$outdir: every committed cell matches the run"
        }
        default {
            error "unknown mode $mode, expected write or check"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet.tcl: $message"
        exit 1
    }
}
