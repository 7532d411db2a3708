# =============================================================================
# core.tcl  Word and dummy sense rows from the kit device generators
# =============================================================================

set out build/layout
file delete {*}[glob -nocomplain $out/*.gds]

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

foreach cell {compare sense_amp mloff_driver} {
    dict set sizes $cell [read_sizes cells/$cell.spice]
}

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
# Row geometry
# =============================================================================
# The compare diffusion and the nMOS rows of the blocks are centred on y = 0.
# In a block, Metal2 channel tracks run between the nMOS gate contacts and
# the pMOS gate contacts, which face each other.

set pitch      3.2
set half_pitch 1.6
set track_step 0.41

set compare_nmos 0
set block_nmos   0
foreach cell {compare sense_amp mloff_driver} {
    dict for {name -} [dict get $sizes $cell] {
        if {![is_pmos $cell $name]} {
            set widest [expr {$cell eq "compare" ? "compare_nmos" : "block_nmos"}]
            set $widest [expr {max([set $widest], [size $cell $name w])}]
        }
    }
}

# Dummy digit straps, clear of the SL via pads (0.85 um over a gate contact)
set strap1    [expr {max($compare_nmos, 0.3) / 2 + 0.23 + 0.85 + 0.31}]
set strap_y   [list $strap1 [expr {$strap1 + 0.42}]]
set key_vdd_y [expr {$strap1 + 0.85}]
set row_top   [expr {$key_vdd_y + 0.25}]

set vss_top [expr {-(max($compare_nmos, $block_nmos) / 2 + 0.3)}]
set vss_mid [expr {$vss_top - 0.2}]
set track0  [expr {max($block_nmos / 2, 0.15) + 0.42}]
set gate_y  [expr {$track0 + 5 * $track_step + 0.2}]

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
# Compare legs and digit
# =============================================================================
# A leg is the SL device with its drain (ML) at x = 0 and the D device on its
# source, abutted where both have one finger of the same width and otherwise
# strapped. Each leg's offsets are kept for the rows.

proc draw_leg {cell sl_name d_name} {
    global vss_top row_top
    load $cell
    device compare $sl_name 0 top
    lassign [first $sl_name D] x y
    shift $sl_name [expr {-$x}] [expr {-$y}]
    device compare $d_name 0 top
    lassign [first $sl_name S] node_x
    lassign [first $d_name D] x y
    if {[size compare $sl_name w] == [size compare $d_name w]
            && [size compare $sl_name ng] == 1 && [size compare $d_name ng] == 1} {
        shift $d_name [expr {$node_x - $x}] [expr {-$y}]
    } else {
        set gap [expr {[lindex [diffusion $sl_name] 1] + 0.21 - [lindex [diffusion $d_name] 0]}]
        shift $d_name $gap [expr {-$y}]
        lassign [first $d_name D] drain_x
        rect m1 [expr {$node_x - 0.13}] -0.13 [expr {$drain_x + 0.13}] 0.13
    }

    # ML and N contacts, kept short under the ML wire
    reach_out 0 0 -1 0.23
    foreach here [spots $d_name D] {reach_out [lindex $here 0] 0 -1 0.23}
    foreach here [spots $d_name S] {
        rect m1 [expr {[lindex $here 0] - 0.13}] $vss_top [expr {[lindex $here 0] + 0.13}] 0
    }

    # SL gate to its Metal3 line, clear of the ML wire
    lassign [first $sl_name G] sl_x pad_y
    set via_y [expr {$pad_y + 0.45}]
    rect m1 [expr {$sl_x - 0.13}] $pad_y [expr {$sl_x + 0.13}] [expr {$via_y + 0.1}]
    rect m2 [expr {$sl_x - 0.15}] [expr {$via_y - 0.1}] [expr {$sl_x + 0.15}] [expr {$via_y + 0.4}]
    via 1 $sl_x $via_y v h
    via 2 $sl_x [expr {$via_y + 0.2}] h v
    rect m3 [expr {$sl_x - 0.1}] [expr {$vss_top - 0.4}] [expr {$sl_x + 0.1}] $row_top

    # D gate up to the row top
    lassign [first $d_name G] d_x pad_y
    rect m1 [expr {$d_x - 0.13}] $pad_y [expr {$d_x + 0.13}] $row_top

    lassign [diffusion $sl_name] left
    set right [lindex [diffusion $d_name] 1]
    dict create left $left right $right sl $sl_x d $d_x
}

# The two legs of a digit mirror about its centre, ML contacts outward.
set ml_x {}
set sl_x {}
set d_x  {}
foreach leg {1 2} {
    set offsets [draw_leg compare_leg$leg XMS$leg XMD$leg]
    set width [expr {[dict get $offsets right] - [dict get $offsets left]}]
    if {$width > $half_pitch - 0.21} {
        error "compare leg $leg is [format %.2f $width] um long, too long for its half pitch"
    }
    set at [expr {($half_pitch - $width) / 2 - [dict get $offsets left]}]
    set side [expr {$leg == 1 ? 1 : -1}]
    set origin [expr {$leg == 1 ? $at : $pitch - $at}]
    lappend ml_x $origin
    lappend sl_x [expr {$origin + $side * [dict get $offsets sl]}]
    lappend d_x  [expr {$origin + $side * [dict get $offsets d]}]
}

load compare
place compare_leg1 [lindex $ml_x 0] 0
place compare_leg2 [lindex $ml_x 1] 0 h

# =============================================================================
# Blocks
# =============================================================================
# pMOS gate contacts sit on gate_y and nMOS drains on y = 0. A pMOS entry is
# a name and 0, 1 (mirrored) or abut (on the previous source); an nMOS entry
# adds the pMOS whose drain it sits under, or abut.

proc pmos_row {cell entries dummies} {
    set cursor 0
    set previous ""
    foreach {name mode} $entries {
        device $cell $name [expr {$mode eq "1"}] bottom
        lassign [first $name G] x y
        shift $name [expr {-$x}] [expr {$::gate_y - $y}]
        if {$mode eq "abut"} {
            lassign [first $previous S] x y
            lassign [first $name D] now_x now_y
            shift $name [expr {$x - $now_x}] [expr {$y - $now_y}]
        } else {
            # Dummy poly needs its length and two Gat.d spaces in the gap.
            set gap [expr {$previous eq "" ? 0 : 0.3}]
            foreach other [list $previous $name] {
                if {$other in $dummies} {
                    set gap [expr {max($gap, [size $cell $other l] + 0.17)}]
                }
            }
            shift $name [expr {$cursor + $gap - [lindex [diffusion $name] 0]}] 0
        }
        set cursor [lindex [diffusion $name] 1]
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

# Sense amplifier --------------------------------------------------------------

load sense_amp
set pmos {XMPE XMPO XMPS XMPF XMPG XMPT XMKP XMKPL XMP1 XMP2}
set amp_right [pmos_row sense_amp {
    XMPE 1  XMPO 1  XMPS 1  XMPF 0  XMPG 0  XMPT 1  XMKP 0  XMKPL abut  XMP1 0  XMP2 0
} {XMPS XMPG}]
nmos_row sense_amp {
    XMNR 0 XMPF  XMNG 0 XMPG  XMNT 1 XMPT  XMKN 0 XMKP  XMKNL 0 abut  XMN1 0 XMP1  XMN2 0 XMP2
}

# Matching of the start device and the inverter
foreach name {XMPS XMPG XMNG} {dummy_poly sense_amp $name}

set amp_vdd [pmos_well sense_amp $pmos $amp_right]
supply {XMPE.S XMPG.S XMKPL.S XMP1.S XMP2.S} [expr {$amp_vdd + 0.2}]
supply {XMNR.S XMNG.S XMNT.S XMKNL.S XMN1.S XMN2.S} $vss_mid
foreach name {XMKP XMKN} {
    lassign [first $name S] x y
    reach_out $x $y [expr {[is_pmos sense_amp $name] ? 1 : -1}]
}

# No nMOS sits under the start device, so its gate runs straight to VSS.
lassign [first XMPS G] x y
rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $vss_mid
set ml_entry [lindex [first XMNR D] 0]

# Channel tracks, 0 next to the nMOS gates
wire sense_amp MLRST  0 {XMNR.G XMNT.G}
wire sense_amp ML     1 {XMNR.D XMPS.D XMPF.D XMPG.G XMNG.G}
wire sense_amp TRIGB  1 {XMKP.G XMKN.G XMP1.D XMN1.D XMP2.G XMN2.G}
wire sense_amp F      2 {XMPO.D XMPS.S XMPF.S}
wire sense_amp G      3 {XMPF.G XMPG.D XMNG.D XMPT.G}
wire sense_amp MLSO   3 {XMP2.D XMN2.D}
wire sense_amp FA     4 {XMPE.D XMPO.S XMPT.S}
wire sense_amp TRIG   4 {XMPT.D XMNT.D XMKP.D XMKN.D XMP1.G XMN1.G}
wire sense_amp MLEN_B 5 {XMPE.G}
wire sense_amp MLOFF  5 {XMPO.G}

# Keeper current sources, gates to the far rails
lassign [first XMKPL G] x
set tie [expr {$x - 0.25}]
wire sense_amp VSS 2 {XMKPL.G} $tie
via 2 $tie [track 2] h v
rect m3 [expr {$tie - 0.1}] [track 2] [expr {$tie + 0.1}] $vss_mid
rail_drop $tie $vss_mid

lassign [first XMKNL G] x
set tie [expr {$x + 0.25}]
wire sense_amp VDD 0 {XMKNL.G} $tie
via 2 $tie [track 0] h v
rect m3 [expr {$tie - 0.1}] [track 0] [expr {$tie + 0.1}] [expr {$amp_vdd + 0.2}]
rail_drop $tie [expr {$amp_vdd + 0.2}]

# MLOFF driver -----------------------------------------------------------------

# The sleep pair: XMP2S beside the output pull-up, XMN2S in series under XMN2
load mloff_driver
set driver_right [pmos_row mloff_driver {XMP1 0  XMP2 0  XMP2S 0} {}]
nmos_row mloff_driver {XMN1 0 XMP1  XMN2 0 XMP2  XMN2S 0 abut}
set driver_vdd [pmos_well mloff_driver {XMP1 XMP2 XMP2S} $driver_right]
supply {XMP1.S XMP2.S XMP2S.S} [expr {$driver_vdd + 0.2}]
supply {XMN1.S XMN2S.S} $vss_mid
wire mloff_driver MID     1 {XMP1.D XMN1.D XMP2.G XMN2.G}
wire mloff_driver SLEEP_B 2 {XMP2S.G XMN2S.G}
wire mloff_driver TRIG    4 {XMP1.G XMN1.G}
wire mloff_driver MLOFF   5 {XMP2.D XMN2.D XMP2S.D}

# =============================================================================
# Rows
# =============================================================================

# Digits with their ML vias, the ML wire and the sense amplifier
proc row {cell digits} {
    global pitch ml_x
    load $cell
    for {set digit 0} {$digit < $digits} {incr digit} {
        set x [expr {$digit * $pitch}]
        place compare $x 0
        foreach leg {0 1} {
            via 1 [expr {$x + [lindex $ml_x $leg]}] 0 h h
        }
    }
    set amp_x [expr {$digits * $pitch + 0.6}]
    place sense_amp $amp_x 0
    rect m2 [expr {[lindex $ml_x 0] - 0.145}] -0.1 [expr {$amp_x + $::ml_entry}] 0.1
    return $amp_x
}

proc track_pin {cell net x} {
    lassign [dict get $::tracks $cell $net] x1 - y
    pin $net m2 [expr {$x + $x1 + 0.15}] $y
}

proc digit_x {digit offsets} {lmap offset $offsets {expr {$digit * $::pitch + $offset}}}

# Word -------------------------------------------------------------------------

set amp_x [row word_sense 16]
vss_rail 0 [expr {$amp_x + $amp_right + 0.31}]
for {set digit 0} {$digit < 16} {incr digit} {
    foreach sl [digit_x $digit $sl_x] d [digit_x $digit $d_x] leg {1 2} {
        pin SL${leg}_$digit m3 $sl [expr {$row_top - 0.15}]
        pin D${leg}_$digit  m1 $d  [expr {$row_top - 0.15}]
    }
}
pin ML m2 [expr {$amp_x - 0.3}] 0
foreach net {MLEN_B MLOFF MLRST G TRIG MLSO} {track_pin sense_amp $net $amp_x}
pin VDD m1 [expr {$amp_x + 0.2}] [expr {$amp_vdd + 0.2}]
pin VSS m1 0.2 $vss_mid
gds write $out/word_sense.gds

# Dummy ------------------------------------------------------------------------
# Every digit holds the key (D1 on SL2, D2 on SL1). The replica digits also
# take SL1 on VDD and SL2 on VSS, which stores 0 against a key of 0.

set keys   16
set digits [expr {$keys + 6}]
set amp_x  [row dummy_sense $digits]
set driver_x [expr {$amp_x + $amp_right + 0.62}]
place mloff_driver $driver_x 0
vss_rail 0 [expr {$driver_x + $driver_right + 0.31}]

for {set digit 0} {$digit < $digits} {incr digit} {
    lassign [digit_x $digit $sl_x] sl1 sl2
    foreach from [digit_x $digit $d_x] to [list $sl2 $sl1] y $strap_y {
        via 1 $from $y v h
        rect m2 $from [expr {$y - 0.1}] $to [expr {$y + 0.1}]
        via 2 $to $y h v
    }
    if {$digit < $keys} {
        pin SL1_$digit m3 $sl1 [expr {$row_top - 0.15}]
        pin SL2_$digit m3 $sl2 [expr {$row_top - 0.15}]
    } else {
        via 2 $sl1 $key_vdd_y h v
        rail_drop $sl2 $vss_mid
    }
}

# Replica VDD, up to the sense amplifier's rail
set vdd_x  [expr {$amp_x - 0.4}]
set rail_y [expr {$amp_vdd + 0.2}]
rect m2 [expr {[lindex [digit_x $keys $sl_x] 0] - 0.145}] [expr {$key_vdd_y - 0.1}] \
    [expr {$vdd_x + 0.145}] [expr {$key_vdd_y + 0.1}]
via 2 $vdd_x $key_vdd_y h v
rect m3 [expr {$vdd_x - 0.1}] $key_vdd_y [expr {$vdd_x + 0.1}] $rail_y
rect m1 [expr {$vdd_x - 0.25}] $amp_vdd $amp_x [expr {$amp_vdd + 0.4}]
rail_drop $vdd_x $rail_y

# Driver rail, TRIG in and MLOFF back
set join_x [expr {$amp_x + $amp_right + 0.31}]
rect m1 [expr {$join_x - 0.4}] $amp_vdd [expr {$join_x + 0.1}] [expr {$driver_vdd + 0.4}]
foreach net {TRIG MLOFF} {
    lassign [dict get $tracks sense_amp $net] - from y
    lassign [dict get $tracks mloff_driver $net] to
    rect m2 [expr {$amp_x + $from - 0.2}] [expr {$y - 0.1}] \
        [expr {$driver_x + $to + 0.2}] [expr {$y + 0.1}]
}

pin ML m2 [expr {$amp_x - 0.3}] 0
foreach net {MLEN_B MLOFF MLRST TRIG} {track_pin sense_amp $net $amp_x}
track_pin mloff_driver SLEEP_B $driver_x
pin VDD m1 [expr {$amp_x + 0.2}] $rail_y
pin VSS m1 0.2 $vss_mid
gds write $out/dummy_sense.gds

# Picture ----------------------------------------------------------------------
# Not listed for sign-off: the dummy row under a word row, as in the array

load sense_rows
place dummy_sense 0 0
place word_sense 0 [expr {$driver_vdd + 1.4 - $vss_top}]
gds write $out/sense_rows.gds

quit -noprompt
