# =============================================================================
# corner.tcl  Sleep buffer, array switch and driver header
# =============================================================================
# The leaves stack from the bottom as sleep_buffer, array_switch and
# driver_header, under the word-line column and as wide.

foreach cell {sleep_buffer array_switch driver_header} {load_sizes $cell}

# =============================================================================
# Corner geometry
# =============================================================================

set corner_width $wl_width
set edge_gap     0.2
set strap_x [dict create VDD $x_wl_vdd VDDA $x_wl_vdda VSSA $x_wl_vssa \
    VSS $x_wl_vss VDDP $x_wl_vddp SLEEP $x_wl_sleep]

# Every n-well stays 0.31 um inside its leaf, so wells on two sides of an
# edge are either far enough apart for NW.b or clear of N+ diffusion.
set well_gap       0.31
set well_enclosure 0.31

# SLEEP_B rises on Metal3 from sleep_buffer into array_switch, between the
# Metal3 pads of the VSSA and VSS via stacks.
set x_corner_sleep_b 3.25

proc round_up {value} {expr {ceil($value * 10 - 1e-6) / 10.0}}

# Vertical Metal4 strap of the word-line column
proc strap {net y1 y2} {
    set width [expr {$net eq "SLEEP" ? $::line_width : $::wl_strap_width}]
    set x [dict get $::strap_x $net]
    rect m4 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# Straps as net y1 y2, each with a pin at every leaf edge that it reaches
proc straps {height spans} {
    foreach {net y1 y2} $spans {
        strap $net $y1 $y2
        set x [dict get $::strap_x $net]
        if {$y1 == 0} {pin $net m4 $x 0.1}
        if {$y2 == $height} {pin $net m4 $x [expr {$height - 0.1}]}
    }
}

# Stacked vias between two metals. A pad between two cuts is drawn long
# along its metal's direction to reach the 0.144 um2 minimum area.
proc stack {x y from to} {
    set directions {- h h v v}
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y [lindex $directions $level] [lindex $directions $level+1]
        if {$level == $from} continue
        if {[lindex $directions $level] eq "h"} {
            rect m$level [expr {$x - 0.38}] [expr {$y - 0.1}] [expr {$x + 0.38}] [expr {$y + 0.1}]
        } else {
            rect m$level [expr {$x - 0.1}] [expr {$y - 0.38}] [expr {$x + 0.1}] [expr {$y + 0.38}]
        }
    }
}

proc hline {layer x1 x2 y {width 0.2}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vline {layer x y1 y2 {width 0.2}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# Lower left corner of a placed cell
proc corner_of {name} {
    select cell $name
    lassign [box values] x y
    select clear
    list $x $y
}

# =============================================================================
# sleep_buffer
# =============================================================================
# One block: the input inverter over XMN1, the output inverter over XMN2,
# with the VSS rail across the leaf near its bottom edge, tapped clear of the
# right edge.

set buffer_x 0.8

load sleep_buffer_devices
block_geometry [widest_nmos sleep_buffer]
set buffer_right [pmos_row sleep_buffer {XMP1 0  XMP2 0} {}]
nmos_row sleep_buffer {XMN1 0 XMP1  XMN2 0 XMP2}
set buffer_vdd [pmos_well sleep_buffer {XMP1 XMP2} $buffer_right]
vss_rail [expr {-$buffer_x}] [expr {$corner_width - 0.5 - $buffer_x}]
supply {XMP1.S XMP2.S} [expr {$buffer_vdd + 0.2}]
supply {XMN1.S XMN2.S} $vss_mid
wire sleep_buffer SLEEP_B 1 {XMP1.D XMN1.D XMP2.G XMN2.G}
wire sleep_buffer IN      3 {XMP1.G XMN1.G}
wire sleep_buffer SLEEP   5 {XMP2.D XMN2.D}

set buffer_y [expr {$edge_gap + 0.4 - $vss_top}]
set buffer_height [round_up [expr {$buffer_y + $buffer_vdd + 0.65 + $well_gap}]]

load sleep_buffer
place sleep_buffer_devices $buffer_x $buffer_y
rect m1 0 $edge_gap $corner_width [expr {$edge_gap + 0.4}]

# Track ends in the leaf
proc buffer_track {net} {
    lassign [dict get $::tracks sleep_buffer $net] - x2 y
    list [expr {$::buffer_x + $x2}] [expr {$::buffer_y + $y}]
}

# The macro's SLEEP pin, up from the bottom edge
set x_in 4.4
lassign [buffer_track IN] x2 y
hline m2 [expr {$x2 - 0.2}] [expr {$x_in + 0.145}] $y
via 2 $x_in $y h v
vline m3 $x_in 0 $y
pin IN m3 $x_in 0.1

# SLEEP to its strap
lassign [buffer_track SLEEP] x2 y
set x [dict get $strap_x SLEEP]
hline m2 [expr {$x2 - 0.2}] [expr {$x + 0.38}] $y
stack $x $y 2 4
set sleep_y [expr {$y - 0.38}]

# SLEEP_B out at the right edge and up into array_switch
lassign [buffer_track SLEEP_B] x2 y
hline m2 [expr {$x2 - 0.2}] $corner_width $y
pin SLEEP_B m2 [expr {$corner_width - 0.1}] $y
via 2 $x_corner_sleep_b $y h v
vline m3 $x_corner_sleep_b $y $buffer_height
pin SLEEP_B m3 $x_corner_sleep_b [expr {$buffer_height - 0.1}]

# Supplies
set vdd_y [expr {$buffer_y + $buffer_vdd + 0.2}]
hline m1 0.4 [expr {$buffer_x + 0.2}] $vdd_y 0.4
stack [dict get $strap_x VDD] $vdd_y 1 4
stack [dict get $strap_x VSS] [expr {$edge_gap + 0.2}] 1 4
pin VSS m1 [expr {$corner_width - 0.1}] [expr {$edge_gap + 0.2}]
straps $buffer_height [list VDD 0 $buffer_height  VSS 0 $buffer_height \
    SLEEP $sleep_y $buffer_height]

write_leaf sleep_buffer $corner_width $buffer_height

# =============================================================================
# array_switch
# =============================================================================
# The footer sits over the VSS rail with its gate under SLEEP_B, the header
# and the pMOS clamp share an n-well above it, and the long nMOS clamp stands
# on end at the right, its source on the VSS rail and its drain at the top.

load array_switch
set vss_top [expr {$edge_gap + 0.4}]
set vss_mid [expr {$vss_top - 0.2}]

# Footer, 0.3 um over the rail as in a block
device array_switch XMNF 0 top
lassign [first XMNF G] x
lassign [first XMNF D] - y
shift XMNF [expr {$x_corner_sleep_b - $x}] \
    [expr {$vss_top + 0.3 + [size array_switch XMNF w] / 2 - $y}]
lassign [first XMNF G] - footer_gate_y

# Header and pMOS clamp
set header_y [expr {$footer_gate_y + 1.0}]
device array_switch XMPC 0 bottom
shift XMPC $well_gap $header_y
device array_switch XMPH 0 bottom
set x [expr {[lindex [diffusion XMPC] 1] + 0.3 - [lindex [diffusion XMPH] 0]}]
shift XMPH $x $header_y
set well_right [expr {[lindex [diffusion XMPH] 1] + $well_enclosure}]

# nMOS clamp, turned to stand on its source
set clamp_x 5.2
set clamp_y 0.42
device array_switch XMNC 0 top
select cell XMNC
clockwise 90
select clear
lassign [corner_of XMNC] x y
shift XMNC [expr {$clamp_x - $x}] [expr {$clamp_y - $y}]
select cell XMNC
lassign [box values] - - - clamp_top
select clear
set switch_height [round_up [expr {$clamp_top + $edge_gap}]]

# VSS rail across the leaf, tapped clear of the clamp's diffusion
vss_rail 0 [expr {$clamp_x - 0.5}]
rect m1 0 $edge_gap $corner_width $vss_top
supply {XMNF.S} $vss_mid
stack [dict get $strap_x VSS] $vss_mid 1 4
pin VSS m1 [expr {$corner_width - 0.1}] $vss_mid

# VDD rail and n-well
set top 0
foreach name {XMPC XMPH} {
    lassign [first $name D] - y
    set top [expr {max($top, $y + [size array_switch $name w] / 2)}]
}
set rail [expr {$top + 0.3}]
rect nwell $well_gap [expr {$header_y + 0.06}] $well_right [expr {$rail + 0.65}]
vdd_rail $well_gap $well_right $rail
supply {XMPC.S XMPH.S} [expr {$rail + 0.2}]
stack [dict get $strap_x VDD] [expr {$rail + 0.2}] 1 4

# VDDA: both pMOS drains and the clamp's gate
lassign [first XMPC D] x1 vdda_y
lassign [first XMPH D] x2
foreach x [list $x1 $x2] {via 1 $x $vdda_y v h}
hline m2 [expr {$x1 - 0.145}] [expr {$x2 + 0.145}] $vdda_y
stack [dict get $strap_x VDDA] $vdda_y 2 4
lassign [first XMPC G] x y
via 1 $x $y h v
vline m2 $x [expr {$y - 0.145}] $vdda_y

# SLEEP to the header gate
lassign [first XMPH G] x y
reach_out $x $y -1 0.4
via 1 $x $y h h
hline m2 [expr {$x - 0.145}] [expr {[dict get $strap_x SLEEP] + 0.38}] $y
stack [dict get $strap_x SLEEP] $y 2 4

# SLEEP_B up from the bottom edge to the footer gate
vline m3 $x_corner_sleep_b 0 $footer_gate_y
reach_out $x_corner_sleep_b $footer_gate_y 1 0.4
stack $x_corner_sleep_b $footer_gate_y 1 3
pin SLEEP_B m3 $x_corner_sleep_b 0.1

# VSSA: the footer drain, and the clamp's drain tied to its gate
set x [dict get $strap_x VSSA]
lassign [first XMNF D] drain_x vssa_y
via 1 $drain_x $vssa_y v h
hline m2 [expr {$x - 0.38}] [expr {$drain_x + 0.145}] $vssa_y
stack $x $vssa_y 2 4
lassign [spot XMNC D] drain_x clamp_drain_y
rect m1 [expr {$drain_x - 0.08}] [expr {$clamp_drain_y - 0.29}] \
    [expr {$clamp_x + 0.64}] [expr {$clamp_drain_y + 0.13}]
via 1 $drain_x $clamp_drain_y h h
hline m2 [expr {$x - 0.38}] [expr {$drain_x + 0.145}] $clamp_drain_y
stack $x $clamp_drain_y 2 4

straps $switch_height [list VDD 0 $switch_height  VSS 0 $switch_height \
    SLEEP 0 $switch_height  VDDA [expr {$vdda_y - 0.38}] $switch_height \
    VSSA [expr {$vssa_y - 0.38}] $switch_height]

write_leaf array_switch $corner_width $switch_height

# =============================================================================
# driver_header
# =============================================================================
# The header's fingers fold into rows that fit the leaf. Rows pair up
# mirrored about a shared VDD rail, drains on a Metal2 bus to the VDDP strap
# and gates to the SLEEP strap, over a VDDP rail on Metal1 across the leaf.

# A finger takes its length, a 0.16 um contact and two 0.11 um gate spaces.
set finger_pitch [expr {[size driver_header XMPH l] + 0.38}]
set room [expr {$corner_width - 2 * ($well_gap + $well_enclosure) - 0.3}]
set fit  [expr {int($room / $finger_pitch)}]
set header_fingers [size driver_header XMPH ng]
set rows [expr {($header_fingers + $fit - 1) / $fit}]

load driver_header

# One row of the header, as a device of its own
proc header_row {row fingers flip} {
    set name XMPH$row
    set size [dict get $::sizes driver_header XMPH]
    set w [expr {[size driver_header XMPH w] * $fingers}]
    dict set ::sizes driver_header_rows $name [dict replace $size w $w ng $fingers]
    device driver_header_rows $name 0 bottom
    if {$flip} {
        select cell $name
        upsidedown
        select clear
    }
    return $name
}

# VDDP rail across the leaf
set vddp_x [dict get $strap_x VDDP]
set vddp_y [expr {$edge_gap + 0.2}]
hline m1 0 $corner_width $vddp_y 0.4
stack $vddp_x $vddp_y 1 4
pin VDDP m1 [expr {$corner_width - 0.1}] $vddp_y

# Rows, from the bottom
set y [expr {$vddp_y + 0.45}]
set well_bottom [expr {$y + 0.06}]
set well_right 0
set rails {}
for {set row 0} {$row < $rows} {incr row} {
    set count [expr {($header_fingers + $rows - 1 - $row) / $rows}]
    set flip [expr {$row % 2}]
    set name [header_row $row $count $flip]
    # A mirrored row's diffusion starts 0.3 um over the shared rail.
    if {$flip} {
        set y [expr {[lindex $rails end] + 0.7 - $well_enclosure}]
    }
    lassign [corner_of $name] x0 y0
    shift $name [expr {$well_gap - $x0}] [expr {$y - $y0}]
    set well_right [expr {max($well_right, [lindex [diffusion $name] 1] + $well_enclosure)}]

    lassign [first $name D] - middle
    set half [expr {[size driver_header_rows $name w] / 2}]
    if {!$flip} {
        lappend rails [expr {$middle + $half + 0.3}]
    }
    supply [list $name.S] [expr {[lindex $rails end] + 0.2}]

    # Drains to VDDP
    set xs {}
    foreach here [spots $name D] {
        lassign $here x
        via 1 $x $middle v h
        lappend xs $x
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs], $vddp_x) + 0.145}]
    hline m2 $x1 $x2 $middle 0.4
    stack $vddp_x $middle 2 4

    # Gates to SLEEP
    lassign [first $name G] x gate_y
    set sleep_x [dict get $strap_x SLEEP]
    hline m1 $x [expr {$sleep_x + 0.15}] $gate_y 0.16
    stack $sleep_x $gate_y 1 4

    select cell $name
    lassign [box values] - - - top
    select clear
    set y [expr {$top + 0.3}]
}
set well_top [expr {$flip ? $top : [lindex $rails end] + 0.65}]
set header_height [round_up [expr {$well_top + $well_gap}]]

rect nwell $well_gap $well_bottom $well_right $well_top
foreach rail $rails {
    vdd_rail $well_gap $well_right $rail
    stack [dict get $strap_x VDD] [expr {$rail + 0.2}] 1 4
}

set spans {}
foreach net {VDD VDDA VSSA VSS VDDP SLEEP} {lappend spans $net 0 $header_height}
straps $header_height $spans

write_leaf driver_header $corner_width $header_height
