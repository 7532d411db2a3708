# =============================================================================
# primitives.tcl  Drawing procedures shared by every leaf
# =============================================================================

# =============================================================================
# Device sizes
# =============================================================================

proc microns {value} {
    regexp {^([-+.0-9e]+)([a-z]*)$} [string tolower $value] -> number unit
    set scale [dict get {{} 1e6 m 1e3 u 1 n 1e-3} $unit]
    expr {round($number * $scale * 1000) / 1000.0}
}

proc read_sizes {file} {
    set channel [open $file]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set found {}
    foreach line [split $text \n] {
        set line [lindex [split $line ";"] 0]
        set pattern {^\s*(x\S+)\s.*\s(sg13_lv_[np]mos)\s+(.*)$}
        if {![regexp -nocase $pattern $line -> name model params]} continue
        set size [dict create model $model ng 1]
        foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $params] {
            switch -nocase $key {
                w - l {dict set size [string tolower $key] [microns $value]}
                ng    {dict set size ng $value}
            }
        }
        dict set found [string toupper $name] $size
    }
    return $found
}

proc load_sizes {cell} {
    if {![dict exists $::sizes $cell]} {
        dict set ::sizes $cell [read_sizes cells/$cell.spice]
    }
}

set sizes {}

# w is per finger
proc size {cell name key} {
    set size [dict get $::sizes $cell $name]
    if {$key eq "w"} {
        return [expr {round([dict get $size w] / [dict get $size ng] * 1000) / 1000.0}]
    }
    return [dict get $size $key]
}

proc is_pmos {cell name} {expr {[size $cell $name model] eq "sg13_lv_pmos"}}

# =============================================================================
# Drawing primitives, in um
# =============================================================================

proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# The cut is drawn 0.2 um wide, which Magic writes as the 0.19 um via. Each
# metal takes its end caps along h or v.
proc via {level x y {lower h} {upper h}} {
    set layers [list m$level m[expr {$level + 1}]]
    set halves [list [expr {$level == 1 ? 0.105 : 0.1}] 0.1]
    foreach layer $layers half $halves direction [list $lower $upper] {
        set dx [expr {$direction eq "h" ? $half + 0.045 : $half}]
        set dy [expr {$direction eq "v" ? $half + 0.045 : $half}]
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

proc shift {name dx dy} {
    select cell $name
    lassign [box values] x y
    move to [um [expr {$x + $dx}]] [um [expr {$y + $dy}]]
    select clear
}

# =============================================================================
# Generator devices
# =============================================================================

# One device at the origin, gate contact on the top or bottom side
proc device {cell name flip gate} {
    set w [size $cell $name w]
    set fingers [size $cell $name ng]
    if {$w < 0.3 && abs($w * 100 - round($w * 100)) > 1e-6} {
        error "$cell $name: the generator draws no contacts on a $w um finger"
    }
    dict set ::fingers $name $fingers
    box values 0 0 0 0
    magic::gencell sg13g2::[size $cell $name model] $name w $w l [size $cell $name l] \
        nf $fingers topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}] \
        conn_gates [expr {$fingers > 1}] viasrc 0 viadrn 0 viagate 0
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

proc spot {name label} {
    box values -999um -999um -999um -999um
    goto $name/$label
    lassign [box values] x y
    if {$x == -999} {return {}}
    return [list $x $y]
}

# Contacts of one kind (D, S or G). The generator labels only some contacts
# of a multi-finger device, so they are counted out from the first drain at
# the pitch of the first source.
proc spots {name kind} {
    if {$kind eq "G"} {return [list [spot $name G]]}
    set first [spot $name D]
    set next [spot $name S]
    if {$first eq ""} {
        set first [spot $name D0]
        set next [spot $name S1]
    }
    lassign $first x y
    set step [expr {[lindex $next 0] - $x}]
    set found {}
    for {set index [expr {$kind eq "S"}]} {$index <= [dict get $::fingers $name]} {incr index 2} {
        lappend found [list [expr {$x + $index * $step}] $y]
    }
    return $found
}

proc first {name kind} {lindex [spots $name $kind] 0}

proc diffusion {name} {
    set xs [lmap here [concat [spots $name D] [spots $name S]] {lindex $here 0}]
    list [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
}

# =============================================================================
# Block geometry
# =============================================================================
# The nMOS rows of a block are centred on y = 0. Metal2 channel tracks run
# between the nMOS gate contacts and the pMOS gate contacts, which face each
# other. A part sets the geometry from its widest nMOS before it draws.

set track_step 0.41

proc block_geometry {widest_nmos {rail_nmos ""}} {
    if {$rail_nmos eq ""} {set rail_nmos $widest_nmos}
    set ::vss_top [expr {-(max($rail_nmos, $widest_nmos) / 2 + 0.3)}]
    set ::vss_mid [expr {$::vss_top - 0.2}]
    set ::track0  [expr {max($widest_nmos / 2, 0.15) + 0.42}]
    set ::gate_y  [expr {$::track0 + 5 * $::track_step + 0.2}]
}

proc widest_nmos {cells} {
    set widest 0
    foreach cell $cells {
        load_sizes $cell
        dict for {name -} [dict get $::sizes $cell] {
            if {![is_pmos $cell $name]} {
                set widest [expr {max($widest, [size $cell $name w])}]
            }
        }
    }
    return $widest
}

proc track {index} {expr {$::track0 + $index * $::track_step}}

# =============================================================================
# Rails and risers
# =============================================================================

proc vss_rail {x1 x2} {
    set y $::vss_top
    rect m1 $x1 [expr {$y - 0.4}] $x2 $y
    rect psd [expr {$x1 + 0.1}] [expr {$y - 0.35}] [expr {$x2 - 0.1}] [expr {$y - 0.05}]
    rect psc [expr {$x1 + 0.17}] [expr {$y - 0.28}] [expr {$x2 - 0.17}] [expr {$y - 0.12}]
}

proc vdd_rail {x1 x2 y} {
    rect m1 $x1 $y $x2 [expr {$y + 0.4}]
    rect nsd [expr {$x1 + 0.3}] [expr {$y + 0.05}] [expr {$x2 - 0.3}] [expr {$y + 0.35}]
    rect nsc [expr {$x1 + 0.37}] [expr {$y + 0.12}] [expr {$x2 - 0.37}] [expr {$y + 0.28}]
}

# Metal1 beyond a contact that would be too small on its own
proc reach_out {x y direction {length 0.3}} {
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + $direction * $length}]
}

# Stacked vias on a diffusion contact and a Metal3 line to a channel track.
# The Metal2 pad grows away from the channel to reach its minimum area.
proc riser {x y direction track_y} {
    reach_out $x $y $direction
    rect m2 [expr {$x - 0.1}] [expr {$y - $direction * 0.145}] \
        [expr {$x + 0.1}] [expr {$y + $direction * 0.575}]
    via 1 $x $y h v
    via 2 $x $y v v
    rect m3 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $track_y
    via 2 $x $track_y h v
}

# Metal3 down onto a Metal1 rail
proc rail_drop {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via 1 $x $y h h
    via 2 $x $y h v
}

# =============================================================================
# Blocks
# =============================================================================
# pMOS gate contacts sit on gate_y and nMOS drains on y = 0. A pMOS entry is
# a name and 0, 1 (mirrored) or abut (on the previous source); an nMOS entry
# adds the pMOS whose drain it sits under, or abut.

# room gives a device the slot that it would take at a longer channel, so
# that a shorter one leaves every other device of the row where it was.
proc pmos_row {cell entries dummies {room {}}} {
    set cursor 0
    set previous ""
    foreach {name mode} $entries {
        device $cell $name [expr {$mode eq "1"}] bottom
        lassign [first $name G] x y
        shift $name [expr {-$x}] [expr {$::gate_y - $y}]
        set spare 0
        if {[dict exists $room $name]} {
            set spare [expr {max(0, [dict get $room $name] - [size $cell $name l]) / 2}]
        }
        if {$mode eq "abut"} {
            lassign [first $previous S] x y
            lassign [first $name D] now_x now_y
            shift $name [expr {$x - $now_x}] [expr {$y - $now_y}]
        } else {
            # Dummy poly needs its length and two Gat.d spaces in the gap.
            set gap [expr {$previous eq "" ? 0 : 0.3}]
            foreach other [list $previous $name] {
                if {$other in $dummies} {
                    set length [size $cell $other l]
                    if {[dict exists $room $other]} {
                        set length [expr {max($length, [dict get $room $other])}]
                    }
                    set gap [expr {max($gap, $length + 0.17)}]
                }
            }
            shift $name [expr {$cursor + $gap + $spare - [lindex [diffusion $name] 0]}] 0
        }
        set cursor [expr {[lindex [diffusion $name] 1] + $spare}]
        set previous $name
    }
    return $cursor
}

proc nmos_row {cell entries} {
    set previous ""
    foreach {name flip under} $entries {
        device $cell $name $flip top
        set partner [expr {$under eq "abut" ? [first $previous S] : [first $under D]}]
        lassign [first $name D] x y
        shift $name [expr {[lindex $partner 0] - $x}] [expr {-$y}]
        set previous $name
    }
}

proc dummy_poly {cell name} {
    set l [size $cell $name l]
    set half [expr {max([size $cell $name w], 0.3) / 2 + 0.18}]
    lassign [first $name D] - y
    lassign [diffusion $name] left right
    set y1 [expr {$y - $half}]
    set y2 [expr {$y + $half}]
    rect poly [expr {$left - 0.07}] $y1 [expr {$left - 0.07 - $l}] $y2
    rect poly [expr {$right + 0.07}] $y1 [expr {$right + 0.07 + $l}] $y2
}

# One net on one channel track: a riser from every source or drain, a Metal1
# stub from every gate contact. The track is kept for ports and joins.
proc wire {cell net index terminals {ends {}}} {
    set y [track $index]
    set xs $ends
    foreach terminal $terminals {
        lassign [split $terminal .] name kind
        set direction [expr {[is_pmos $cell $name] ? 1 : -1}]
        foreach here [spots $name $kind] {
            lassign $here x contact_y
            lappend xs $x
            if {$kind eq "G"} {
                rect m1 [expr {$x - 0.15}] $contact_y [expr {$x + 0.15}] $y
                via 1 $x $y h h
            } else {
                riser $x $contact_y $direction $y
            }
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
    if {$x2 - $x1 < 0.75} {
        set middle [expr {($x1 + $x2) / 2}]
        set x1 [expr {$middle - 0.375}]
        set x2 [expr {$middle + 0.375}]
    }
    rect m2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    dict set ::tracks $cell $net [list $x1 $x2 $y]
}

proc supply {terminals rail_y} {
    foreach terminal $terminals {
        lassign [split $terminal .] name kind
        foreach here [spots $name $kind] {
            lassign $here x y
            rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $rail_y
        }
    }
}

# Rail, ties and n-well over a pMOS row; returns the rail's lower edge
proc pmos_well {cell names right} {
    set top 0
    foreach name $names {
        lassign [first $name D] - y
        set top [expr {max($top, $y + max([size $cell $name w], 0.3) / 2)}]
    }
    set rail [expr {$top + 0.3}]
    rect nwell -0.31 [expr {$::gate_y - 0.11}] [expr {$right + 0.31}] [expr {$rail + 0.65}]
    vdd_rail -0.31 [expr {$right + 0.31}] $rail
    return $rail
}
# =============================================================================
# Footprints
# =============================================================================
# Every leaf has its lower left corner at the origin and the footprint that
# its pitch gives. write_leaf checks both before the GDS is written, and a
# leaf off its pitch stops the script.

set footprints {}

proc write_leaf {cell width height} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    set drawn [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 1000) / 1000.0}}]
    set wanted [list 0.0 0.0 [expr {double($width)}] [expr {double($height)}]]
    foreach have $drawn want $wanted {
        if {abs($have - $want) > 0.0005} {
            puts stderr "leaf $cell: drawn [join $drawn { }], footprint [join $wanted { }]"
            exit 1
        }
    }
    dict set ::footprints $cell [list $width $height]
    gds write $::out/$cell.gds
}
