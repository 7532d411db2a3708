# =============================================================================
# extract.tcl  Drawn sense rows extracted at one of the kit's cap variants
# =============================================================================
# Magic extracts the drawn lines at one nominal capacitance at every corner.
# The cap-corner crossings run on netlists from the kit's high-capacitance
# (hrhc) and low-capacitance (lrlc) variants of its ngspice style instead.
# Each cell is flattened, extracted with capacitance only, and written with
# its schematic's name and port order to build/crossings/extract/VARIANT/.
# WRAMSA_EXTRACT names the variant. Magic keeps its previous style when told
# one it does not know, so any other name stops the script.

set variant [expr {[info exists env(WRAMSA_EXTRACT)] ? $env(WRAMSA_EXTRACT) : ""}]
if {$variant ni {hrhc lrlc}} {
    puts stderr "extract.tcl: WRAMSA_EXTRACT must be hrhc or lrlc, not '$variant'"
    exit 1
}
set out build/crossings/extract/$variant
file mkdir $out
crashbackups stop
drc off

proc schematic_ports {cell} {
    set channel [open cells/$cell.spice]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "no .subckt $cell in cells/$cell.spice"
}

proc extract_cell {cell variant out} {
    set root [pwd]
    gds read build/layout/$cell.gds
    load $cell
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    port makeall
    extract style ngspice($variant)
    cd $out
    extract do local
    extract no resistance
    extract all
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -o ${cell}_magic.spice
    cd $root

    # The schematic's name and port order, and every port found
    set ports [schematic_ports $cell]
    set channel [open $out/${cell}_magic.spice]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set lines {}
    set named 0
    set devices {}
    set capacitors {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp {^[Cc]} $line]} {
            # a zero capacitor is a coupling below Magic's resolution
            if {[lindex $words 3] eq "0"} continue
            lappend capacitors {*}[lrange $words 1 2]
        } elseif {[regexp {^X} $line]} {
            lappend devices {*}[lrange $words 1 4]
        }
        if {[regexp -nocase "^\\.subckt\\s+${cell}_flat(\\s.*)?$" $line -> found]} {
            incr named
            foreach port $ports {
                if {$port ni [regexp -all -inline {\S+} $found]} {
                    error "$cell: port $port is not labelled in the layout"
                }
            }
            set line ".subckt $cell $ports"
        } elseif {[regexp {^X\S+\s.*sg13_lv_[np]mos\s} $line]} {
            append line " pre_layout=0"
        }
        lappend lines $line
    }
    if {$named != 1} {error "$cell: Magic wrote no .subckt ${cell}_flat"}

    # Dummy poly and other unconnected pieces touch only capacitors; a high
    # resistance to ground gives each a DC path.
    set floating {}
    foreach node [lsort -unique $capacitors] {
        if {$node ni $devices && $node ni $ports && $node ne "0"} {
            lappend floating $node
        }
    }
    set end [lsearch -regexp $lines {^\.ends}]
    if {$end < 0} {error "$cell: Magic wrote no .ends"}
    set index 0
    foreach node $floating {
        set lines [linsert $lines $end "Rfloat[incr index] $node 0 1e15"]
    }
    set channel [open $out/$cell.spice w]
    puts $channel "* $cell, extracted by crossings/extract.tcl, style ngspice($variant)"
    puts $channel [join $lines \n]
    close $channel
}

if {[catch {
    foreach cell {word_sense dummy_sense} {
        extract_cell $cell $variant $out
    }
} problem]} {
    puts stderr "extract.tcl: $problem"
    exit 1
}
quit -noprompt
