# =============================================================================
# column.tcl  Column band leaves and the sense column's drivers
# =============================================================================

foreach cell {sl_driver write_driver vddp_decap en_driver rst_driver} {load_sizes $cell}

set column_width $digit_pitch

# =============================================================================
# Block frame
# =============================================================================
# A block is one cell with its nMOS diffusions hanging from y = 0 and its
# pMOS diffusions standing on y = top. Every gate is contacted in the channel
# between them, on the generator's contact or on a poly contact of its own,
# and joined to its pMOS by poly, so the channel holds only gate contacts,
# straps and Metal2 tracks.

# A device with its first contact column at x, its gate contact if any on
# the channel side
proc put_mos {cell name x top {gate none}} {
    device $cell $name 0 $gate
    lassign [first $name D] cx cy
    set half [expr {[size $cell $name w] / 2}]
    set y [expr {[is_pmos $cell $name] ? $top + $half : -$half}]
    shift $name [expr {$x - $cx}] [expr {$y - $cy}]
}

proc pitch {name} {
    expr {[lindex [first $name S] 0] - [lindex [first $name D] 0]}
}

# Contact column and gate of a device, counted from its first contact
proc contact {name index} {
    expr {[lindex [first $name D] 0] + $index * [pitch $name]}
}

proc gate {name {finger 0}} {
    expr {[contact $name $finger] + [pitch $name] / 2}
}

# Poly from an nMOS gate contact up into the pMOS gate above it
proc bridge {cell name x top} {
    set half [expr {[size $cell $name l] / 2}]
    rect poly [expr {$x - $half}] 0.1 [expr {$x + $half}] [expr {$top - 0.1}]
}

# Metal1 from a gate contact up to a track via
proc stub {x y} {
    rect m1 [expr {$x - 0.13}] 0.14 [expr {$x + 0.13}] [expr {$y + 0.15}]
    via 1 $x $y v h
}

# Output strap from an nMOS contact column of width w up to the pMOS one
# above it. It runs beside the column, on side d, to clear the gate contact
# next to it.
proc strap {x d w top} {
    set bottom [expr {0.07 - $w}]
    rect m1 [expr {min($x - $d * 0.13, $x + $d * 0.215)}] $bottom \
        [expr {max($x - $d * 0.13, $x + $d * 0.215)}] -0.07
    rect m1 [expr {$x + $d * 0.055}] $bottom [expr {$x + $d * 0.215}] [expr {$top + 0.3}]
    return [expr {$x + $d * 0.135}]
}

set track0    0.26
set track_gap 0.41

proc track_y {index} {expr {$::track0 + $index * $::track_gap}}

# Poly contact on a gate, with Metal1 for a via that grows on one side to
# its minimum area
proc gate_contact {x y {side up}} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    lassign [dict get {up {0 0 0 0.14} down {0 -0.14 0 0} left {-0.12 0 0 0}} $side] \
        dx1 dy1 dx2 dy2
    rect m1 [expr {$x - 0.105 + $dx1}] [expr {$y - 0.15 + $dy1}] \
        [expr {$x + 0.105 + $dx2}] [expr {$y + 0.15 + $dy2}]
}

proc gate_track {x index {side up}} {
    gate_contact $x [track_y $index] $side
    via 1 $x [track_y $index] v h
}

# Metal2 along a channel track over a list of x
proc lane {index xs {cap 0.145}} {
    set y [track_y $index]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - $cap}] [expr {$y - 0.1}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $cap}] [expr {$y + 0.1}]
}

# Supply contacts down to the VSS rail or up to the VDDP rail
proc drop {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Metal2 patch under stacked vias, big enough on its own
proc landing {x y direction} {
    rect m2 [expr {$x - 0.1}] [expr {$y - $direction * 0.145}] \
        [expr {$x + 0.1}] [expr {$y + $direction * 0.6}]
}

# =============================================================================
# Rails and ties
# =============================================================================
# A p tie stays 0.19 um inside the column edges, so the pSD of two
# neighbours is 0.32 um apart, and an n tie 0.24 um, its well enclosure. A
# rail on a leaf's top or bottom edge is taller, with its tie inside.

set rail_height 0.4
set edge_rail   0.6

proc tie {kind x1 y1 x2 y2} {
    set diffusion [dict get {p psd n nsd} $kind]
    set cut [dict get {p psc n nsc} $kind]
    rect $diffusion $x1 $y1 $x2 $y2
    rect $cut [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# A rail across the column, inset from its edges unless it is the leaf's
# own rail of that net, with a tie 0.3 um high from y = tie_y
proc rail {y1 y2 {kind ""} {tie_y ""} {edge 1}} {
    set inset [expr {$edge ? 0 : 0.12}]
    rect m1 $inset $y1 [expr {$::column_width - $inset}] $y2
    if {$kind ne ""} {
        set margin [dict get {p 0.19 n 0.24} $kind]
        tie $kind $margin $tie_y [expr {$::column_width - $margin}] [expr {$tie_y + 0.3}]
    }
}

proc well {y1 y2} {rect nwell 0 $y1 $::column_width $y2}

# Metal1 rail down to Metal3, on a pad of Metal2 that is tall or square
proc rail_tap {x y {shape tall}} {
    set half [dict get {tall {0.1 0.36} square {0.19 0.19}} $shape]
    lassign $half dx dy
    rect m2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    via 1 $x $y h v
    via 2 $x $y v v
}

# Metal2 up to a bit line, with Metal3 enough for its area
proc bit_stack {x y} {
    via 2 $x $y v v
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    via 3 $x $y v v
}

# Rail to Metal4, its pads tall enough for their area
proc rail_stack {x y} {
    rail_tap $x $y
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    via 3 $x $y v v
}

proc line_m4 {x y1 y2} {rect m4 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2}
proc line_m3 {x y1 y2} {rect m3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2}
proc line_m2 {x y1 y2} {
    rect m2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# Labels at the two edges of a vertical line
proc edge_pins {name layer x height} {
    pin $name $layer $x 0.1
    pin $name $layer $x [expr {$height - 0.1}]
}

proc bit_lines {height} {
    foreach net {BL1 BLB1 BL2 BLB2} x [list $::x_bl1 $::x_blb1 $::x_bl2 $::x_blb2] {
        line_m4 $x 0 $height
        edge_pins $net m4 $x $height
    }
}

# VDDP line from the decoupling up to the search drivers, on the D1 slot,
# which holds no Metal3 below the compare band. It is as wide as the Metal3
# spacing to the lines on the slots beside it allows.
set x_vddp     $x_d1
set vddp_width 0.28
set cut_pitch  0.41

proc vddp_line {y1 y2} {
    set half [expr {$::vddp_width / 2}]
    rect m3 [expr {$::x_vddp - $half}] $y1 [expr {$::x_vddp + $half}] $y2
}

# A column of stacked Via1 and Via2 cuts up the line from y, its Metal1 run
# on to rail_y if given. A cut is 20 ohm at the high corner, about 55 um
# of line, so a tap takes as many cuts as there is room for.
proc vddp_tap {y cuts {rail_y ""}} {
    set x $::x_vddp
    set top [expr {$y + ($cuts - 1) * $::cut_pitch}]
    set y1 [expr {$y - 0.105}]
    set y2 [expr {$top + 0.105}]
    if {$rail_y ne ""} {
        set y1 [expr {min($y1, $rail_y)}]
        set y2 [expr {max($y2, $rail_y)}]
    }
    rect m1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    set half [expr {$::vddp_width / 2}]
    rect m2 [expr {$x - $half}] [expr {$y - 0.145}] [expr {$x + $half}] [expr {$top + 0.145}]
    for {set cut 0} {$cut < $cuts} {incr cut} {
        set cut_y [expr {$y + $cut * $::cut_pitch}]
        via 1 $x $cut_y h v
        via 2 $x $cut_y v v
    }
}

# =============================================================================
# sl_column
# =============================================================================
# One sl_driver a block: the input inverter and the output inverter side by
# side, three contact pitches apart. Its input and output both sit on the
# Metal3 slot of its search line, the input via nearer the side the input
# comes from.

proc sl_block {cell line in_y sl_y} {
    load $cell
    # The input stub must clear the pMOS contacts above it.
    set top [expr {max(0.62, $in_y + 0.26)}]
    put_mos sl_driver XMN1 0 $top top
    set p [pitch XMN1]
    # The pMOS well must stay inside the leaf.
    set x [expr {max($line - $p / 2, 0.46)}]
    shift XMN1 $x 0
    put_mos sl_driver XMN2 [expr {$x + 3 * $p}] $top top
    put_mos sl_driver XMP1 $x $top
    put_mos sl_driver XMP2 [expr {$x + 3 * $p}] $top
    foreach name {XMN1 XMN2} {bridge sl_driver $name [gate $name] $top}

    set vss [expr {-[size sl_driver XMN2 w] - 0.3}]
    set vdd [expr {$top + [size sl_driver XMP2 w] + 0.3}]
    foreach name {XMN1 XMN2} {drop [contact $name 0] $vss -0.1}
    foreach name {XMP1 XMP2} {drop [contact $name 0] [expr {$top + 0.1}] $vdd}

    # MID to the output gate, SL out on its track
    set mid_x [strap [contact XMN1 1] 1 [size sl_driver XMN1 w] $top]
    rect m1 [expr {$mid_x - 0.08}] 0.14 [expr {[gate XMN2] + 0.13}] 0.3
    set sl_x [strap [contact XMN2 1] 1 [size sl_driver XMN2 w] $top]
    via 1 $sl_x $sl_y v h
    rect m2 $line [expr {$sl_y - 0.1}] [expr {$sl_x + 0.145}] [expr {$sl_y + 0.1}]
    via 2 $line $sl_y h v

    # IN from the search-line slot
    set in_x [gate XMN1]
    stub $in_x $in_y
    landing $line $in_y [expr {$in_y > $sl_y ? 1 : -1}]
    rect m2 [expr {min($in_x, $line) - 0.1}] [expr {$in_y - 0.1}] \
        [expr {max($in_x, $line) + 0.1}] [expr {$in_y + 0.1}]
    via 2 $line $in_y h v

    rect nwell 0 [expr {$top - 0.31}] $::column_width $vdd
    dict create vss $vss vdd $vdd
}

# The block of SL2 is drawn with its slot mirrored and turned by 180 degrees,
# so that both blocks share the VDDP rail.
set sd1 [sl_block sl_column_sd1 $x_sl1 0.42 0.94]
set sd2 [sl_block sl_column_sd2 [expr {$column_width - $x_sl2}] 1.15 0.63]

set sd1_y  [expr {$edge_rail - [dict get $sd1 vss]}]
set vddp_y [expr {$sd1_y + [dict get $sd1 vdd]}]
set sd2_y  [expr {$vddp_y + $rail_height + [dict get $sd2 vdd]}]
set sl_vss_y [expr {$sd2_y - [dict get $sd2 vss]}]
set sl_height [expr {$sl_vss_y + $rail_height}]

load sl_column
place sl_column_sd1 0 $sd1_y
place sl_column_sd2 $column_width $sd2_y 180

# The top rail meets the compare band's tapped VSS rail, so it has no tie,
# and is joined to the bottom one on a free Metal3 slot.
rail 0 $edge_rail p 0.25
rail $vddp_y [expr {$vddp_y + $rail_height}] n [expr {$vddp_y + 0.05}]
rail $sl_vss_y $sl_height "" "" 0
set slot_mid [expr {($x_data1 + $x_data2) / 2}]
line_m3 $slot_mid 0.3 [expr {$sl_height - 0.2}]
rail_drop $slot_mid 0.3
rail_drop $slot_mid [expr {$sl_height - 0.2}]
well [expr {$vddp_y - 0.2}] [expr {$vddp_y + $rail_height + 0.2}]

# VDDP line down to vddp_decap. SLEEP_B covers the rail on Metal2, so the
# cuts sit on a spur below the rail, their Metal2 0.21 um under SLEEP_B. The
# line must stop short of the top edge, where the compare band's D1 line
# stands on the same slot.
set sleep_y [expr {$vddp_y + $rail_height / 2}]
set top_cut [expr {$sleep_y - 0.1 - 0.21 - 0.145}]
vddp_tap [expr {$top_cut - 2 * $cut_pitch}] 3 $vddp_y
vddp_line 0 [expr {$top_cut + 0.145}]

# Search lines in and out
set sl_y(1,in)  [expr {$sd1_y + 0.42}]
set sl_y(1,out) [expr {$sd1_y + 0.94}]
set sl_y(2,in)  [expr {$sd2_y - 1.15}]
set sl_y(2,out) [expr {$sd2_y - 0.63}]
foreach driver {1 2} x [list $x_sl1 $x_sl2] {
    line_m3 $x 0 $sl_y($driver,in)
    line_m3 $x $sl_y($driver,out) $sl_height
    pin SLIN$driver m3 $x 0.1
    pin SL$driver m3 $x [expr {$sl_height - 0.1}]
}

bit_lines $sl_height
rect m2 0 [expr {$sleep_y - 0.1}] $column_width [expr {$sleep_y + 0.1}]
pin SLEEP_B m2 0.1 $sleep_y
pin SLEEP_B m2 [expr {$column_width - 0.1}] $sleep_y
pin VDDP m1 0.2 $sleep_y
pin VSS m1 0.2 0.3
write_leaf sl_column $column_width $sl_height

# =============================================================================
# write_column
# =============================================================================
# Four blocks, from the bottom: the NAND pair of driver 2 (B2), its enable
# buffer and data inverter (A2), the same of driver 1 (A1) and its NAND pair
# (B1). B2 and A1 are turned upside down, so that the A blocks share a VDDP
# rail and each B shares a VSS rail with its A.
#
# Gates are contacted in the channel at the height of their track. Signals
# between the two blocks of a driver run on Metal2 straight through the nMOS
# rows and the VSS rail between them, which carry no other Metal2. The five
# rails are joined on the BL1 and BLB1 slots of Metal4, which are free below
# driver 1, and on the BL2 slot of Metal3 above driver 2.

# Contact columns of a five-column chain, centred on the digit
proc chain_x {name index} {
    expr {($::column_width - 4 * [pitch $name]) / 2 + $index * [pitch $name]}
}

proc chain {cell names columns top} {
    foreach name $names column $columns {
        put_mos $cell $name 0 $top
        shift $name [chain_x $name $column] 0
    }
}

# Enable buffer and data inverter: DATA on track 0, WE on track 1. DATAB and
# WEI leave from their nMOS contacts, WEB reaches the second inverter beside
# the WE contact.
proc block_a {cell data_xs via_xs we_xs} {
    load $cell
    set top [expr {[track_y 1] + 0.54}]
    chain write_driver {XMN3 XMN1 XMN2 XMP3 XMP1 XMP2} {0 1 3 0 1 3} $top
    foreach name {XMN3 XMN1 XMN2} {bridge write_driver $name [gate $name] $top}
    set x {}
    for {set index 0} {$index < 5} {incr index} {lappend x [chain_x XMN3 $index]}

    set vss [expr {-[size write_driver XMN2 w] - 0.3}]
    set vdd [expr {$top + [size write_driver XMP2 w] + 0.3}]
    foreach index {1 3} {
        drop [lindex $x $index] $vss -0.1
        drop [lindex $x $index] [expr {$top + 0.1}] $vdd
    }

    foreach index {0 4} d {-1 1} name {XMN3 XMN2} {
        strap [lindex $x $index] $d [size write_driver $name w] $top
        via 1 [lindex $x $index] -0.2 h v
    }

    # WEB steps aside around the WE contact.
    set web [lindex $x 2]
    set low  [expr {[track_y 1] - 0.33}]
    set high [expr {[track_y 1] + 0.33}]
    rect m1 [expr {$web - 0.13}] -0.2 [expr {$web + 0.13}] $low
    rect m1 [expr {$web + 0.055}] [expr {$low - 0.2}] [expr {$web + 0.215}] [expr {$high + 0.2}]
    rect m1 [expr {$web - 0.13}] $high [expr {$web + 0.13}] [expr {$top + 0.2}]
    gate_contact [gate XMN2] [track_y 1]
    rect m1 [expr {$web + 0.055}] [expr {[track_y 1] - 0.105}] \
        [expr {[gate XMN2] + 0.105}] [expr {[track_y 1] + 0.105}]

    gate_track [gate XMN3] 0
    lane 0 [list [gate XMN3] {*}$data_xs]
    foreach x_data $via_xs {via 2 $x_data [track_y 0] h v}
    gate_track [gate XMN1] 1 left
    lane 1 [list [gate XMN1] {*}$we_xs] 0

    rect nwell 0 [expr {$top - 0.31}] $::column_width $vdd
    dict create vss $vss vdd $vdd we [gate XMN1] datab [lindex $x 0] wei [lindex $x 4]
}

# NAND pair: DATA on track 0, DATAB on track 1, WEI on track 2. Each output
# climbs from its nMOS end contact over the gate contacts to its pMOS
# contact, where it goes up on Metal2 to its bit line.
proc block_b {cell data_xs bl_x blb_x} {
    load $cell
    set top [expr {[track_y 2] + 0.6}]
    chain write_driver {XMN4 XMN5 XMN7 XMN6 XMP4 XMP5 XMP7 XMP6} {0 1 2 3 0 1 2 3} $top
    foreach name {XMN4 XMN5 XMN7 XMN6} {bridge write_driver $name [gate $name] $top}
    set x {}
    for {set index 0} {$index < 5} {incr index} {lappend x [chain_x XMN4 $index]}

    set wp [size write_driver XMP4 w]
    set vss [expr {-[size write_driver XMN4 w] - 0.3}]
    set vdd [expr {$top + $wp + 0.3}]
    drop [lindex $x 2] $vss -0.1
    foreach index {0 2 4} {drop [lindex $x $index] [expr {$top + 0.1}] $vdd}

    set level [expr {$top + $wp / 2}]
    set cross [expr {[track_y 2] + 0.33}]
    foreach from {0 4} to {1 3} d {-1 1} stack [list $bl_x $blb_x] {
        set outer [lindex $x $from]
        set inner [lindex $x $to]
        strap $outer $d [size write_driver XMN4 w] [expr {$cross - 0.14}]
        rect m1 [expr {min($outer + $d * 0.215, $inner - $d * 0.13)}] $cross \
            [expr {max($outer + $d * 0.215, $inner - $d * 0.13)}] [expr {$cross + 0.16}]
        rect m1 [expr {$inner - 0.13}] $cross [expr {$inner + 0.13}] [expr {$top + 0.2}]
        via 1 $inner $level v h
        # At least 0.72 um long, grown away from the other output
        set x1 [expr {min($inner - 0.145, $stack - 0.1)}]
        set x2 [expr {max($inner + 0.145, $stack + 0.1)}]
        if {$x2 - $x1 < 0.72} {
            if {$d < 0} {set x1 [expr {$x2 - 0.72}]} else {set x2 [expr {$x1 + 0.72}]}
        }
        rect m2 $x1 [expr {$level - 0.1}] $x2 [expr {$level + 0.1}]
        bit_stack $stack $level
    }

    gate_track [gate XMN7] 0
    lane 0 [list [gate XMN7] $::slot_mid {*}$data_xs]
    foreach x_data $data_xs {via 2 $x_data [track_y 0] h v}
    gate_track [gate XMN5] 1 down
    lane 1 [list [gate XMN5] [lindex $x 0]]
    foreach name {XMN4 XMN6} {gate_track [gate $name] 2 down}
    lane 2 [list [gate XMN4] [lindex $x 4]]

    rect nwell 0 [expr {$top - 0.31}] $::column_width $vdd
    dict create vss $vss vdd $vdd level $level
}

# WE climbs from A2 to A1 between the rail joins on the BL2 and BL1 slots.
set spur_x [expr {($x_bl2 + $slot_mid) / 2}]
set a2 [block_a write_column_a2 [list $slot_mid] {} [list 0 $column_width]]
set a1 [block_a write_column_a1 [list $x_data1 $slot_mid] [list $x_data1] \
    [list [expr {$spur_x - 0.1}]]]
set b2 [block_b write_column_b2 [list $x_data2] $x_bl2 $x_blb2]
set b1 [block_b write_column_b1 {} $x_bl1 $x_blb1]

# Block origins, bottom to top; a turned block hangs from its origin.
set b2_y [expr {$edge_rail + [dict get $b2 vdd]}]
set r1   [expr {$b2_y - [dict get $b2 vss]}]
set a2_y [expr {$r1 + $rail_height - [dict get $a2 vss]}]
set r2   [expr {$a2_y + [dict get $a2 vdd]}]
set a1_y [expr {$r2 + $rail_height + [dict get $a1 vdd]}]
set r3   [expr {$a1_y - [dict get $a1 vss]}]
set b1_y [expr {$r3 + $rail_height - [dict get $b1 vss]}]
set r4   [expr {$b1_y + [dict get $b1 vdd]}]
set write_height [expr {$r4 + $edge_rail}]

load write_column
place write_column_b2 0 $b2_y v
place write_column_a2 0 $a2_y
place write_column_a1 0 $a1_y v
place write_column_b1 0 $b1_y

# Rails: the VSS rail under A2 and the VDDP rail between the A blocks run
# edge to edge.
set rail_mid [expr {$rail_height / 2}]
rail 0 $edge_rail n 0.24 0
rail $r1 [expr {$r1 + $rail_height}] p [expr {$r1 + 0.05}]
rail $r2 [expr {$r2 + $rail_height}] n [expr {$r2 + 0.05}]
rail $r3 [expr {$r3 + $rail_height}] p [expr {$r3 + 0.05}] 0
rail $r4 $write_height n [expr {$r4 + 0.06}] 0
well 0 [expr {$edge_rail + 0.2}]
well [expr {$r2 - 0.2}] [expr {$r2 + $rail_height + 0.2}]
well [expr {$r4 - 0.2}] $write_height

# Rail joins. The join on the bottom rail sits high enough for its Metal3
# pad to stay inside the leaf.
set r0_y 0.36
rail_stack $x_bl1 $r0_y
rail_stack $x_bl1 [expr {$r2 + $rail_mid}]
line_m4 $x_bl1 $r0_y [expr {$r2 + $rail_mid}]
rail_stack $x_blb1 [expr {$r1 + $rail_mid}]
rail_stack $x_blb1 [expr {$r3 + $rail_mid}]
line_m4 $x_blb1 [expr {$r1 + $rail_mid}] [expr {$r3 + $rail_mid}]
line_m3 $x_bl2 [expr {$r2 + $rail_mid}] [expr {$r4 + $edge_rail / 2}]
rail_tap $x_bl2 [expr {$r2 + $rail_mid}]
rail_tap $x_bl2 [expr {$r4 + $edge_rail / 2}] square

# Between the blocks of a driver: DATAB, WEI and DATA
foreach {a_y b_y sign} [list $a2_y $b2_y -1 $a1_y $b1_y 1] {
    set exit_y [expr {$a_y + $sign * 0.2}]
    line_m2 [dict get $a2 datab] $exit_y [expr {$b_y + $sign * [track_y 1]}]
    line_m2 [dict get $a2 wei] $exit_y [expr {$b_y + $sign * [track_y 2]}]
    line_m2 $slot_mid [expr {$a_y - $sign * [track_y 0]}] [expr {$b_y + $sign * [track_y 0]}]
}

# WE from the line in A2 up to A1
set we_y [expr {$a2_y + [track_y 1]}]
line_m2 $spur_x $we_y [expr {$a1_y - [track_y 1] - 0.1}]

# Lines
line_m3 $x_data2 0 [expr {$b2_y - [track_y 0]}]
line_m3 $x_data1 0 [expr {$a1_y - [track_y 0]}]
pin DATA1 m3 $x_data1 0.1
pin DATA2 m3 $x_data2 0.1
foreach net {SLIN1 SLIN2} x [list $x_slin1 $x_slin2] {
    line_m3 $x 0 $write_height
    edge_pins $net m3 $x $write_height
}
foreach net {BL1 BLB1} x [list $x_bl1 $x_blb1] {
    line_m4 $x [expr {$b1_y + [dict get $b1 level]}] $write_height
    pin $net m4 $x [expr {$write_height - 0.1}]
}
foreach net {BL2 BLB2} x [list $x_bl2 $x_blb2] {
    line_m4 $x [expr {$b2_y - [dict get $b2 level]}] $write_height
    pin $net m4 $x [expr {$write_height - 0.1}]
}
pin WE m2 0.1 $we_y
pin WE m2 [expr {$column_width - 0.1}] $we_y
pin VDDP m1 0.2 [expr {$r2 + $rail_mid}]
pin VSS m1 0.2 [expr {$r1 + $rail_mid}]
write_leaf write_column $column_width $write_height

# =============================================================================
# vddp_decap
# =============================================================================
# The capacitor is turned by 90 degrees, so that its fingers cross the
# digit. Their gates are contacted on a VSS strip at the left and their
# sources and drains joined by a VDDP strip at the right, and the strips
# reach their rails without crossing, VDDP at the bottom and VSS at the top.
# The fingers come in groups with an n-well tie row above each, so that no
# part of the well is more than 20 um from a tie.

# One group of fingers of the capacitor, its active area from x1, y1
proc cap_group {name fingers x1 y1} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_pmos $name w [size vddp_decap XMC w] \
        l [size vddp_decap XMC l] nf $fingers topc 0 botc 0 conn_gates 0 \
        viasrc 0 viadrn 0 viagate 0
    select cell $name
    clockwise 90
    lassign [box values] x y
    select clear
    shift $name [expr {$x1 - 0.31 - $x}] [expr {$y1 - 0.31 - $y}]
}

# Fingers sit a contact and its two gate spaces apart. A group is at most
# 38 um high, so that no part of it is more than 20 um from a tie row.
load vddp_decap
set cap_w     [size vddp_decap XMC w]
set cap_l     [size vddp_decap XMC l]
set cap_pitch [expr {$cap_l + 0.38}]
set cap_groups [expr {int(ceil([size vddp_decap XMC ng] * $cap_pitch / 38.0))}]

set vss_x1  0.06
set vss_x2  0.30
set cap_x1  0.41
set cap_x2  [expr {$cap_x1 + $cap_w}]
set vddp_x1 2.5
set vddp_x2 2.8
if {$cap_x2 > $vddp_x1} {
    error "vddp_decap XMC: a $cap_w um finger does not fit the digit, raise ng"
}

# Ties 0.21 um from the active areas. A tie spans the gap between the pSD
# of two groups, which Magic would otherwise fill, and is contacted only
# clear of the VSS strip.
proc cap_tie {y} {
    rect nsd 0.24 $y $::vddp_x2 [expr {$y + 0.3}]
    rect m1 [expr {$::vss_x2 + 0.18}] [expr {$y + 0.07}] $::vddp_x2 [expr {$y + 0.23}]
    rect nsc [expr {$::vss_x2 + 0.23}] [expr {$y + 0.07}] [expr {$::vddp_x2 - 0.07}] [expr {$y + 0.23}]
}

# The VDDP rail is tall enough to meet the first source row.
rail 0 0.8
cap_tie 0.24
# Finger groups, gates to the VSS strip and rows to the VDDP strip
set y [expr {0.54 + 0.21}]
set left [size vddp_decap XMC ng]
for {set group 0} {$group < $cap_groups} {incr group} {
    set in_group [expr {int(ceil(double($left) / ($cap_groups - $group)))}]
    cap_group XMC_$group $in_group $cap_x1 $y
    for {set finger 0} {$finger < $in_group} {incr finger} {
        set y1 [expr {$y + 0.34 + $finger * $cap_pitch}]
        set y2 [expr {$y1 + $cap_l}]
        rect poly [expr {$vss_x1 - 0.02}] $y1 $cap_x1 $y2
        rect pc [expr {$vss_x1 + 0.05}] [expr {$y1 + 0.07}] [expr {$cap_x1 - 0.14}] [expr {$y2 - 0.07}]
    }
    for {set row 0} {$row <= $in_group} {incr row} {
        set row_y [expr {$y + 0.15 + $row * $cap_pitch}]
        rect m1 [expr {$cap_x2 - 0.2}] [expr {$row_y - 0.13}] $vddp_x2 [expr {$row_y + 0.13}]
    }
    set y [expr {$y + $in_group * $cap_pitch + 0.3 + 0.21}]
    cap_tie $y
    set y [expr {$y + 0.3 + 0.21}]
    incr left -$in_group
}
set tie_top [expr {$y - 0.21}]
set top_row $row_y

# Strips, rails and lines
set decap_vss_y [expr {$tie_top + 0.15}]
set decap_height [expr {$decap_vss_y + $rail_height}]
rect m1 $vss_x1 1.1 $vss_x2 $decap_vss_y
rect m1 $vddp_x1 0 $vddp_x2 [expr {$tie_top - 0.07}]
rail $decap_vss_y $decap_height
well 0 [expr {$tie_top + 0.24}]

foreach net {SLIN1 SLIN2} x [list $x_slin1 $x_slin2] {
    line_m3 $x 0 $decap_height
    edge_pins $net m3 $x $decap_height
}
bit_lines $decap_height

# VDDP line up to sl_column, tapped on the bottom rail and on the top source
# row, where its Metal1 bridges to the tie row above. The top tap joins the
# search drivers to the nearest fingers, which would otherwise be reached
# down the strip and back up the whole line.
set bottom_cut 0.2
vddp_tap $bottom_cut 3
vddp_tap $top_row 2
vddp_line [expr {$bottom_cut - 0.145}] $decap_height

pin VDDP m1 0.2 0.4
pin VSS m1 0.2 [expr {$decap_vss_y + $rail_height / 2}]
write_leaf vddp_decap $column_width $decap_height

# =============================================================================
# Sense column drivers
# =============================================================================
# Each driver is one block of inverters, left to right, with its input and
# output on the same Metal4 line: the input comes up from the bottom edge to
# track 0 and the output leaves from track 2 to the top edge. The VDD well
# keeps 1.8 um from the left edge, where the column band's VDDP wells end.
# The block's VSS rail runs across the leaf at the height of a VSS rail of
# the column band beside it, which it meets.

set sense_left 2.6

# Metal2 to Metal4 on a line, its Metal3 grown away from the other end
proc line_stack {x y direction} {
    via 2 $x $y h v
    rect m3 [expr {$x - 0.1}] [expr {$y - $direction * 0.145}] \
        [expr {$x + 0.1}] [expr {$y + $direction * 0.6}]
    via 3 $x $y v v
}

# Metal1 rail up to a supply strap, three vias a level
proc strap_stack {x y} {
    rect m2 [expr {$x - 0.55}] [expr {$y - 0.15}] [expr {$x + 0.55}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.55}] [expr {$y - 0.15}] [expr {$x + 0.55}] [expr {$y + 0.15}]
    foreach dx {-0.41 0 0.41} {
        foreach level {1 2 3} {
            rect via$level [expr {$x + $dx - 0.1}] [expr {$y - 0.1}] \
                [expr {$x + $dx + 0.1}] [expr {$y + 0.1}]
        }
    }
}

# Rails, ties and well of a block, the VSS rail ending at right and the VDD
# rail running on to its strap
proc block_rails {top right vss vdd} {
    set left $::sense_left
    rect m1 [expr {$left - 0.4}] [expr {$vss - 0.4}] $right $vss
    tie p [expr {$left - 0.3}] [expr {$vss - 0.35}] [expr {$right - 0.1}] [expr {$vss - 0.05}]
    rect m1 [expr {$left - 0.4}] $vdd [expr {$::x_vdd + 0.6}] [expr {$vdd + 0.4}]
    tie n [expr {$left - 0.3}] [expr {$vdd + 0.05}] [expr {$::x_vdd + 0.5}] [expr {$vdd + 0.35}]
    rect nwell [expr {$left - 0.7}] [expr {$top - 0.31}] [expr {$::x_vdd + 0.8}] [expr {$vdd + 0.65}]
    strap_stack $::x_vss [expr {$vss - 0.2}]
    strap_stack $::x_vdd [expr {$vdd + 0.2}]
}

# A row of inverters, each entry an nMOS, its pMOS and the contact column of
# both, counted in contact pitches. Returns the rail heights.
proc driver_block {spice cell stages} {
    load $cell
    set top 1.0
    set wn 0
    set wp 0
    foreach {n p column} $stages {
        put_mos $spice $n 0 $top
        set x [expr {$::sense_left + $column * [pitch $n]}]
        shift $n $x 0
        put_mos $spice $p $x $top
        set wn [expr {max($wn, [size $spice $n w])}]
        set wp [expr {max($wp, [size $spice $p w])}]
    }
    set vss [expr {-$wn - 0.3}]
    set vdd [expr {$top + $wp + 0.3}]
    set right 0
    foreach {n p column} $stages {
        set fingers [dict get $::fingers $n]
        for {set finger 0} {$finger < $fingers} {incr finger} {
            bridge $spice $n [gate $n $finger] $top
        }
        # Outputs at the right end and every second contact from it
        for {set index 0} {$index <= $fingers} {incr index} {
            set x [contact $n $index]
            if {($index + $fingers) % 2} {
                drop $x $vss -0.1
                drop $x [expr {$top + 0.1}] $vdd
            }
        }
        set right [expr {max($right, [contact $n $fingers] + 0.5)}]
    }
    block_rails $top $right $vss $vdd
    dict create vss $vss vdd $vdd top $top
}

# The leaf's Metal4 lines and straps, with labels where they meet an edge
proc sense_lines {height lines} {
    foreach {net x y1 y2} $lines {
        line_m4 $x $y1 $y2
        if {$y1 == 0} {pin $net m4 $x 0.1}
        if {$y2 == $height} {pin $net m4 $x [expr {$height - 0.1}]}
    }
    foreach net {VSS VDD} x [list $::x_vss $::x_vdd] {
        rect m4 [expr {$x - $::strap_width / 2}] 0 [expr {$x + $::strap_width / 2}] $height
        edge_pins $net m4 $x $height
    }
}

# Gate contacts of a stage at the height of a track, joined on Metal1
proc stage_gate {name index} {
    set y [track_y $index]
    set fingers [dict get $::fingers $name]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        gate_contact [gate $name $finger] $y [expr {$fingers > 1 ? "down" : "up"}]
    }
    rect m1 [expr {[gate $name] - 0.105}] [expr {$y - 0.105}] \
        [expr {[gate $name [expr {$fingers - 1}]] + 0.105}] [expr {$y + 0.105}]
}

# en_driver --------------------------------------------------------------------
# The stages are drawn for wide multi-finger devices, and the nMOS and pMOS
# of a stage need not have the same number of fingers. Sources sit on the
# even contact columns of a stage and outputs on the odd ones, so that the
# smaller device takes the first columns. Every output column is strapped
# straight across the channel, and the fingers are joined by a poly bar
# instead, which is contacted in the free column left of the stage.

proc stage_fingers {n p} {
    expr {max([dict get $::fingers $n], [dict get $::fingers $p])}
}

# A chain of such stages, each entry an nMOS, its pMOS and the track of its
# gate. Each stage starts two pitches after the last contact of the one
# before and drives the next gate on Metal1 at that gate's track.
proc chain_block {spice cell stages} {
    load $cell
    set top 1.0
    set column 0
    set wn 0
    set wp 0
    foreach {n p track} $stages {
        put_mos $spice $n 0 $top
        set x [expr {$::sense_left + $column * [pitch $n]}]
        shift $n $x 0
        put_mos $spice $p $x $top
        set wn [expr {max($wn, [size $spice $n w])}]
        set wp [expr {max($wp, [size $spice $p w])}]
        incr column [expr {[stage_fingers $n $p] + 2}]
    }
    set vss [expr {-$wn - 0.3}]
    set vdd [expr {$top + $wp + 0.3}]

    set right 0
    foreach {n p track} $stages {
        set fingers [stage_fingers $n $p]
        set y [track_y $track]
        set half [expr {[size $spice $n l] / 2}]

        # Fingers, bar and gate contact. A finger that one device lacks
        # stops at the bar.
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set x [gate $n $finger]
            set y1 [expr {$finger < [dict get $::fingers $n] ? 0.1 : $y - 0.1}]
            set y2 [expr {$finger < [dict get $::fingers $p] ? $top - 0.1 : $y + 0.1}]
            rect poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        }
        set pad [contact $n -1]
        rect poly $pad [expr {$y - 0.1}] [expr {[gate $n [expr {$fingers - 1}]] + $half}] \
            [expr {$y + 0.1}]
        gate_contact $pad $y

        # Sources to the rails, outputs across the channel
        for {set index 0} {$index <= $fingers} {incr index} {
            set x [contact $n $index]
            if {$index % 2} {
                rect m1 [expr {$x - 0.13}] -0.1 [expr {$x + 0.13}] [expr {$top + 0.1}]
                continue
            }
            if {$index <= [dict get $::fingers $n]} {drop $x $vss -0.1}
            if {$index <= [dict get $::fingers $p]} {drop $x [expr {$top + 0.1}] $vdd}
        }
        set right [expr {max($right, [contact $n $fingers] + 0.5)}]
    }

    # Each output to the next gate
    foreach {n p -} [lrange $stages 0 end-3] {next - track} [lrange $stages 3 end] {
        set y [track_y $track]
        rect m1 [expr {[contact $n 1] - 0.13}] [expr {$y - 0.105}] \
            [contact $next -1] [expr {$y + 0.105}]
    }

    block_rails $top $right $vss $vdd
    dict create vss $vss vdd $vdd top $top
}

set en [chain_block en_driver en_driver_core {XMN1 XMP1 0  XMN2 XMP2 0  XMN3 XMP3 1}]
set top [dict get $en top]

# IN on track 0 from the MLEN_B line
set in_x [contact XMN1 -1]
via 1 $in_x [track_y 0] v h
lane 0 [list $in_x $x_mlen_b]
line_stack $x_mlen_b [track_y 0] -1

# OUT joined under the output stage's bar, up the MLEN_B line on track 2
set outs {}
for {set index 1} {$index <= [stage_fingers XMN3 XMP3]} {incr index 2} {
    lappend outs [contact XMN3 $index]
}
rect m1 [expr {[lindex $outs 0] - 0.13}] [expr {[track_y 0] - 0.105}] \
    [expr {[lindex $outs end] + 0.13}] [expr {[track_y 0] + 0.105}]
via 1 [lindex $outs 0] [track_y 2] v h
lane 2 [list [lindex $outs 0] $x_mlen_b]
line_stack $x_mlen_b [track_y 2] 1

# The VSS rail meets the bottom rail of sl_column, and SLEEP_B crosses the
# pMOS row above track 2.
load en_driver
set en_height $sl_height
set en_y [expr {$edge_rail - [dict get $en vss]}]
place en_driver_core 0 $en_y
rect m1 0 0 $sense_width $edge_rail
if {$sleep_y - $en_y < [track_y 2] + 0.5} {
    error "en_driver: SLEEP_B crosses track 2"
}

sense_lines $en_height [list \
    IN $x_mlen_b 0 [expr {$en_y + [track_y 0]}] \
    OUT $x_mlen_b [expr {$en_y + [track_y 2]}] $en_height \
    MLRST $x_mlrst 0 $en_height \
    SLEEP_B $x_sleep_b $sleep_y $en_height]
rect m2 0 [expr {$sleep_y - 0.1}] [expr {$x_sleep_b + 0.145}] [expr {$sleep_y + 0.1}]
line_stack $x_sleep_b $sleep_y 1
pin SLEEP_B m2 0.1 $sleep_y
write_leaf en_driver $sense_width $en_height

# rst_driver -------------------------------------------------------------------

set rst [driver_block rst_driver rst_driver_core {XMN1 XMP1 0  XMN2 XMP2 3}]
set top [dict get $rst top]

# IN on track 0 from the MLRST line, MID on Metal1, OUT on track 2
stage_gate XMN1 0
via 1 [gate XMN1] [track_y 0] v h
lane 0 [list [gate XMN1] $x_mlrst]
line_stack $x_mlrst [track_y 0] -1

set mid_x [strap [contact XMN1 1] 1 [size rst_driver XMN1 w] $top]
stage_gate XMN2 0
rect m1 [expr {$mid_x - 0.08}] [expr {[track_y 0] - 0.105}] \
    [expr {[gate XMN2] + 0.105}] [expr {[track_y 0] + 0.105}]

set rst_out [strap [contact XMN2 1] 1 [size rst_driver XMN2 w] $top]
via 1 $rst_out [track_y 2] v h
lane 2 [list $rst_out $x_mlrst]
line_stack $x_mlrst [track_y 2] 1

# The VSS rail meets the VSS rail of write_column under A2.
load rst_driver
set rst_height [expr {$write_height + $decap_height}]
set rst_y [expr {$r1 + $rail_height - [dict get $rst vss]}]
place rst_driver_core 0 $rst_y
rect m1 0 $r1 $sense_width [expr {$r1 + $rail_height}]
sense_lines $rst_height [list \
    IN $x_mlrst 0 [expr {$rst_y + [track_y 0]}] \
    OUT $x_mlrst [expr {$rst_y + [track_y 2]}] $rst_height \
    MLEN $x_mlen_b 0 $rst_height]
write_leaf rst_driver $sense_width $rst_height
