# =============================================================================
# array.tcl  Storage cell, cell pair and word-line row
# =============================================================================

load_sizes bitcell

# =============================================================================
# Placement helpers
# =============================================================================

# A one-finger device with its gate at x and its contacts at y
proc put {name x y} {
    lassign [first $name D] drain_x contact_y
    lassign [first $name S] source_x
    shift $name [expr {$x - ($drain_x + $source_x) / 2}] [expr {$y - $contact_y}]
}

# A device with one of its contacts on a contact of another
proc abut {name kind other other_kind} {
    lassign [first $other $other_kind] x y
    lassign [first $name $kind] now_x now_y
    shift $name [expr {$x - $now_x}] [expr {$y - $now_y}]
}

proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Metal1 over two contacts and the space between them
proc column {first_terminal second_terminal} {
    set xs {}
    set ys {}
    foreach terminal [list $first_terminal $second_terminal] {
        lassign [first {*}[split $terminal .]] x y
        lappend xs $x
        lappend ys $y
    }
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {[tcl::mathfunc::min {*}$ys] - 0.08}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {[tcl::mathfunc::max {*}$ys] + 0.08}]
}

# Metal2 to Metal4, the Metal3 pad long enough for its minimum area
proc stack {x y} {
    via 2 $x $y v v
    via 3 $x $y v v
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
}

# =============================================================================
# Bitcell
# =============================================================================
# y runs from the cell's n-well edge to the line that the cell pair mirrors
# it about: n-well and its tap, VDDA, pull-ups, the cross-coupled gates, the
# nMOS row, WL, VSSA and the substrate tap that the two cells share. The
# heights suit the present device widths. The pair keeps its n-wells 0.5 um
# from its edges, which the next rows' taps and lines run along.

set well_margin 0.5
set cell_height [expr {$pair_height / 2 - $well_margin}]
set middle      [expr {$digit_pitch / 2}]

set vdd_rail    {0.26 0.56}
set vdda_rail   {0.74 1.00}
set pmos_y      1.30
set q_y         1.69
set well_top    1.90
set qb_y        2.09
set nmos_y      2.47
set wl_y        2.93
set vssa_rail   {3.22 3.44}
set vss_rail    [list 3.66 $cell_height]

load bitcell

# Pull-ups with Q and QB outward, 0.21 um apart. Each device is moved off
# the origin before the next is made, since Magic refuses an instance on an
# exact copy of itself.
device bitcell XMP1 0 none
lassign [diffusion XMP1] left right
set gate1 [expr {$middle - ($right - $left + 0.21) / 2}]
set gate2 [expr {$middle + ($right - $left + 0.21) / 2}]
put XMP1 $gate1 $pmos_y
device bitcell XMP2 1 none
put XMP2 $gate2 $pmos_y

# Pull-downs on the same gates, access devices outside them
device bitcell XMN1 0 none
put XMN1 $gate1 $nmos_y
device bitcell XMN2 1 none
put XMN2 $gate2 $nmos_y
device bitcell XMA1 0 top
abut XMA1 S XMN1 D
device bitcell XMA2 1 top
abut XMA2 S XMN2 D

# Cross-coupled gates
# Each gate has its contact between the Q and QB columns and reaches the far
# column on Metal1 over the other gate, the two at different heights.
column XMP1.D XMN1.D
column XMP2.D XMN2.D
set half_l [expr {[size bitcell XMN1 l] / 2}]
foreach gate [list $gate1 $gate2] {
    rect poly [expr {$gate - $half_l}] [expr {$pmos_y + 0.15}] [expr {$gate + $half_l}] [expr {$nmos_y - 0.15}]
}
set q_x  [lindex [first XMN1 D] 0]
set qb_x [lindex [first XMN2 D] 0]
set q_edge  [expr {max([lindex [first XMP1 D] 0], $q_x) + 0.13}]
set qb_edge [expr {min([lindex [first XMP2 D] 0], $qb_x) - 0.13}]
set head1 [expr {$q_edge + 0.315}]
set head2 [expr {$qb_edge - 0.315}]
if {$head1 + 0.15 > $gate2 - $half_l - 0.18} {
    error "bitcell: no room for the gate contacts between the Q and QB columns"
}
poly_contact $head1 $qb_y
poly_contact $head2 $q_y
rect poly $gate1 [expr {$qb_y - 0.15}] $head1 [expr {$qb_y + 0.15}]
rect poly $head2 [expr {$q_y - 0.15}] $gate2 [expr {$q_y + 0.15}]
rect m1 [expr {$head1 - 0.13}] [expr {$qb_y - 0.105}] $qb_x [expr {$qb_y + 0.105}]
rect m1 $q_x [expr {$q_y - 0.105}] [expr {$head2 + 0.13}] [expr {$q_y + 0.105}]

# Q on Metal2 over both D line slots
via 1 $x_d1 $q_y h h
rect m2 [expr {$x_d1 - 0.145}] [expr {$q_y - 0.1}] [expr {$x_d2 + 0.145}] [expr {$q_y + 0.1}]

# Supplies
supply {XMP1.S XMP2.S} [lindex $vdda_rail 1]
supply {XMN1.S XMN2.S} [lindex $vssa_rail 0]
foreach rail [list $vdd_rail $vdda_rail $vssa_rail $vss_rail] {
    rect m1 0 [lindex $rail 0] $digit_pitch [lindex $rail 1]
}
rect nwell 0 0 $digit_pitch $well_top
lassign $vdd_rail y1 y2
rect nsd 0.3 $y1 [expr {$digit_pitch - 0.3}] $y2
rect nsc 0.37 [expr {$y1 + 0.07}] [expr {$digit_pitch - 0.37}] [expr {$y2 - 0.07}]
lassign $vss_rail y1 y2
rect psd 0 [expr {$y2 - 0.32}] $digit_pitch $y2
rect psc 0.17 [expr {$y2 - 0.25}] [expr {$digit_pitch - 0.17}] [expr {$y2 - 0.09}]

# Bit lines up to Metal2 stubs of minimum area, word line across on Metal2
lassign [first XMA1 D] bl_x
lassign [first XMA2 D] blb_x
foreach x [list $bl_x $blb_x] inward {1 -1} {
    reach_out $x $nmos_y -1
    via 1 $x $nmos_y h h
    rect m2 [expr {$x - $inward * 0.145}] [expr {$nmos_y - 0.1}] \
        [expr {$x + $inward * 0.6}] [expr {$nmos_y + 0.1}]
}
foreach name {XMA1 XMA2} {
    lassign [first $name G] x y
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.08}] [expr {$x + 0.2}] [expr {$wl_y + 0.105}]
    via 1 $x $wl_y h h
}
rect m2 0 [expr {$wl_y - 0.1}] $digit_pitch [expr {$wl_y + 0.1}]

pin WL   m2 0.2 $wl_y
pin BL   m2 $bl_x $nmos_y
pin BLB  m2 $blb_x $nmos_y
pin Q    m2 $middle $q_y
foreach net {VDDA VSSA VDD VSS} rail [list $vdda_rail $vssa_rail $vdd_rail $vss_rail] {
    pin $net m1 0.2 [expr {([lindex $rail 0] + [lindex $rail 1]) / 2}]
}
write_leaf bitcell $digit_pitch $cell_height

# =============================================================================
# Cell pair
# =============================================================================
# D2 is the lower cell and D1 the upper, mirrored onto it, so the two share
# the substrate tap and the VSS rail. Their other rails stay apart until the
# word-line row joins them.

load cell_pair
place bitcell 0 $well_margin
place bitcell 0 [expr {$pair_height - $well_margin}] v

# Heights of the lower and the upper cell in the pair
proc lower_cell {y} {expr {$::well_margin + $y}}
proc upper_cell {y} {expr {$::pair_height - $::well_margin - $y}}

# Lines through the pair
foreach x [list $x_sl1 $x_sl2] {
    rect m3 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $pair_height
}
foreach x [list $x_bl2 $x_bl1 $x_blb1 $x_blb2] {
    rect m4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $pair_height
}

# Q of each cell down to the compare band
foreach x [list $x_d2 $x_d1] y [list [lower_cell $q_y] [upper_cell $q_y]] {
    via 2 $x $y h v
    rect m3 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $y
}

# The lower cell's bit lines drop to stacks under the outer slots, clear of
# the D lines; the upper cell's run in to the inner slots.
set stack_y [lower_cell [expr {$nmos_y - 0.5}]]
foreach to [list $x_bl2 $x_blb2] {
    rect m2 [expr {$to - 0.1}] $stack_y [expr {$to + 0.1}] [lower_cell $nmos_y]
    stack $to $stack_y
}
set y [upper_cell $nmos_y]
foreach from [list $bl_x $blb_x] to [list $x_bl1 $x_blb1] {
    rect m2 [expr {min($from, $to) - 0.1}] [expr {$y - 0.1}] [expr {max($from, $to) + 0.1}] [expr {$y + 0.1}]
    stack $to $y
}

# One word line of the two cells
rect m2 [expr {$middle - 0.1}] [lower_cell $wl_y] [expr {$middle + 0.1}] [upper_cell $wl_y]

pin WL m2 0.2 [lower_cell $wl_y]
pin WL m2 0.2 [upper_cell $wl_y]
foreach net {BL1 BLB1 BL2 BLB2} x [list $x_bl1 $x_blb1 $x_bl2 $x_blb2] {
    pin $net m4 $x 0.1
    pin $net m4 $x [expr {$pair_height - 0.1}]
}
pin D1 m3 $x_d1 0.1
pin D2 m3 $x_d2 0.1
foreach net {VDDA VSSA VDD VSS} rail [list $vdda_rail $vssa_rail $vdd_rail $vss_rail] {
    set y [expr {([lindex $rail 0] + [lindex $rail 1]) / 2}]
    pin $net m1 0.2 [lower_cell $y]
    if {$net ne "VSS"} {pin $net m1 0.2 [upper_cell $y]}
}
foreach net {SL1 SL2} x [list $x_sl1 $x_sl2] {
    pin $net m3 $x 0.1
    pin $net m3 $x [expr {$pair_height - 0.1}]
}
write_leaf cell_pair $digit_pitch $pair_height

# =============================================================================
# Word-line row
# =============================================================================
# The driver and the clamp sit in the compare band's height, under the cell
# pair's rails. Metal1 stubs carry the Metal4 straps out to those rails.

foreach cell {wl_driver wl_clamp} {load_sizes $cell}

# Both schematics under one name, for the block procedures
dict set sizes wl_row [dict merge [dict get $sizes wl_driver] [dict get $sizes wl_clamp]]

# Driver block, nMOS contacts on y = 0 and three channel tracks
block_geometry [widest_nmos wl_row]
set gate_y [expr {[track 2] + 0.2}]
set block_x 0.6
set block_y [expr {$band_vss_y2 - $vss_top}]
set wl_riser 6.1

load wl_block
set pmos_right [pmos_row wl_row {XMP1 0  XMP2 0} {}]
nmos_row wl_row {XMN1 0 XMP1  XMN2 0 XMP2}

# The clamp goes right of the VSS strap, clear of its stack.
device wl_row XMN 0 top
lassign [diffusion XMN] left
lassign [first XMN D] - y
shift XMN [expr {$x_wl_vss + $wl_strap_width / 2 + 0.25 - $block_x - $left}] [expr {-$y}]

set vddp_y [pmos_well wl_row {XMP1 XMP2} $pmos_right]
supply {XMP1.S XMP2.S} [expr {$vddp_y + 0.2}]
supply {XMN1.S XMN2.S XMN.S} $vss_mid
wire wl_row IN    0 {XMP1.G XMN1.G} [expr {0.145 - $block_x}]
wire wl_row SLEEP 0 {XMN.G} [expr {$x_wl_sleep - $block_x}]
wire wl_row MID   1 {XMP1.D XMN1.D XMP2.G XMN2.G}
wire wl_row WL    2 {XMP2.D XMN2.D XMN.D} [expr {$wl_riser - $block_x}]

# -----------------------------------------------------------------------------

load wl_row
place wl_block $block_x $block_y

# Rails of the cell pairs on the right, y in the row
proc row_y {y} {expr {$::band_height + $y}}
set stubs {}
foreach net {VDD VDDA VSSA} rail [list $vdd_rail $vdda_rail $vssa_rail] {
    lassign $rail y1 y2
    lappend stubs $net [row_y [lower_cell $y1]] [row_y [lower_cell $y2]]
    lappend stubs $net [row_y [upper_cell $y2]] [row_y [upper_cell $y1]]
}
set y1 [lindex $vss_rail 0]
lappend stubs VSS [row_y [lower_cell $y1]] [row_y [upper_cell $y1]]
lappend stubs VSS $band_vss_y1 $band_vss_y2
if {$block_y + $vddp_y + 0.4 > [row_y [lower_cell [lindex $vdd_rail 0]]] - 0.18} {
    error "wl_row: the driver's VDDP rail runs into the first rail of the cell pair"
}

# Metal4 to Metal1, the Metal2 and Metal3 pads as wide as the strap
proc strap_drop {x y} {
    set half [expr {$::wl_strap_width / 2}]
    via 1 $x $y h h
    via 2 $x $y h h
    via 3 $x $y h v
    foreach layer {m2 m3} {
        rect $layer [expr {$x - $half}] [expr {$y - 0.13}] [expr {$x + $half}] [expr {$y + 0.13}]
    }
}

# Straps and stubs
set straps [dict create VDD $x_wl_vdd VDDA $x_wl_vdda VSSA $x_wl_vssa VSS $x_wl_vss VDDP $x_wl_vddp]
set half [expr {$wl_strap_width / 2}]
dict for {net x} $straps {
    rect m4 [expr {$x - $half}] 0 [expr {$x + $half}] $row_pitch
}
rect m4 [expr {$x_wl_sleep - 0.1}] 0 [expr {$x_wl_sleep + 0.1}] $row_pitch
foreach {net y1 y2} $stubs {
    set x [dict get $straps $net]
    rect m1 [expr {$x - $half}] $y1 $wl_width $y2
    strap_drop $x [expr {($y1 + $y2) / 2}]
}

# Band rail under the driver, with a substrate tap stopped short of the band's
set y [expr {($band_vss_y1 + $band_vss_y2) / 2}]
rect m1 [expr {$block_x - 0.31}] $band_vss_y1 $wl_width $band_vss_y2
rect psd [expr {$block_x - 0.2}] [expr {$y - 0.15}] [expr {$wl_width - 0.2}] [expr {$y + 0.15}]
rect psc [expr {$block_x - 0.13}] [expr {$y - 0.08}] [expr {$wl_width - 0.27}] [expr {$y + 0.08}]

# VDDP rail out to its strap
set y [expr {$block_y + $vddp_y}]
rect m1 [expr {$block_x + $pmos_right}] $y [expr {$x_wl_vddp + $half}] [expr {$y + 0.4}]
strap_drop $x_wl_vddp [expr {$y + 0.2}]

# SLEEP down to the clamp's track
set y [expr {$block_y + [track 0]}]
via 2 $x_wl_sleep $y h v
via 3 $x_wl_sleep $y v v
rect m3 [expr {$x_wl_sleep - 0.36}] [expr {$y - 0.1}] [expr {$x_wl_sleep + 0.36}] [expr {$y + 0.1}]

# WL up to both word lines of the cell pair
set y [expr {$block_y + [track 2]}]
set wl_lines [list [row_y [lower_cell $wl_y]] [row_y [upper_cell $wl_y]]]
via 2 $wl_riser $y h v
rect m3 [expr {$wl_riser - 0.1}] $y [expr {$wl_riser + 0.1}] [lindex $wl_lines 1]
foreach y $wl_lines {
    via 2 $wl_riser $y h v
    rect m2 [expr {$wl_riser - 0.6}] [expr {$y - 0.1}] $wl_width [expr {$y + 0.1}]
}

pin IN m2 0.1 [expr {$block_y + [track 0]}]
foreach y $wl_lines {pin WL m2 [expr {$wl_width - 0.1}] $y}
foreach net {SLEEP VDDP VSS VDDA VSSA VDD} {
    set x [expr {$net eq "SLEEP" ? $x_wl_sleep : [dict get $straps $net]}]
    pin $net m4 $x 0.1
    pin $net m4 $x [expr {$row_pitch - 0.1}]
}
write_leaf wl_row $wl_width $row_pitch
