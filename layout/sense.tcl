# =============================================================================
# sense.tcl  Compare band, sense amplifier and the word and dummy rows
# =============================================================================

foreach cell {compare sense_amp mloff_driver} {load_sizes $cell}

# =============================================================================
# Row geometry
# =============================================================================
# Leaf cells keep the compare diffusion and the blocks' nMOS rows on y = 0.
# The rows place them lift higher, so that each row's lower edge, the bottom
# of its VSS rail, is at y = 0.

set pitch      $digit_pitch
set half_pitch [expr {$digit_pitch / 2}]

set compare_nmos [widest_nmos compare]
set block_nmos   [widest_nmos {sense_amp mloff_driver}]
block_geometry $block_nmos $compare_nmos

set lift     [expr {-($vss_top - 0.4)}]
set band_top [expr {$band_height - $lift}]

# Dummy digit straps, clear of the SL via pads (0.85 um over a gate contact)
set strap1    [expr {max($compare_nmos, 0.3) / 2 + 0.23 + 0.85 + 0.31}]
set strap_y   [list $strap1 [expr {$strap1 + 0.42}]]
set d_top     [expr {[lindex $strap_y 1] + 0.1}]
set key_vdd_y [expr {$strap1 + 0.85}]

# =============================================================================
# Compare legs and digit
# =============================================================================
# A leg is the SL device with its drain (ML) at x = 0 and the D device on its
# source, abutted where both have one finger of the same width and otherwise
# strapped. Each leg's offsets are kept for the digit.

proc draw_leg {cell sl_name d_name} {
    global vss_top d_top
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

    # SL gate up to its via, clear of the ML wire
    lassign [first $sl_name G] sl_x pad_y
    set via_y [expr {$pad_y + 0.45}]
    rect m1 [expr {$sl_x - 0.13}] $pad_y [expr {$sl_x + 0.13}] [expr {$via_y + 0.1}]
    via 1 $sl_x $via_y v h

    # D gate up past both dummy straps
    lassign [first $d_name G] d_x pad_y
    rect m1 [expr {$d_x - 0.13}] $pad_y [expr {$d_x + 0.13}] $d_top

    lassign [diffusion $sl_name] left
    set right [lindex [diffusion $d_name] 1]
    dict create left $left right $right sl $sl_x d $d_x via_y $via_y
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
    set sl_via_y [dict get $offsets via_y]
}

# The digit: both legs, and each SL gate jogged on Metal2 onto its search
# line, which crosses the band on Metal3 at the floorplan's slot.
load compare
place compare_leg1 [lindex $ml_x 0] 0
place compare_leg2 [lindex $ml_x 1] 0 h
foreach gate $sl_x line [list $x_sl1 $x_sl2] {
    rect m2 [expr {min($gate, $line) - 0.15}] [expr {$sl_via_y - 0.1}] \
        [expr {max($gate, $line) + 0.15}] [expr {$sl_via_y + 0.4}]
    via 2 $line [expr {$sl_via_y + 0.2}] h v
    rect m3 [expr {$line - 0.1}] [expr {-$lift}] [expr {$line + 0.1}] $band_top
}

# Sense amplifier --------------------------------------------------------------

load sense_amp
set pmos {XMPE XMPO XMPS XMPF XMPG XMPT XMKP XMKPL XMP1 XMP2}
# MPS keeps the slot of its 0.3 um channel when drawn shorter, so that the
# sense column's lines still land clear of the amplifier's risers.
set amp_right [pmos_row sense_amp {
    XMPE 1  XMPO 1  XMPS 1  XMPF 0  XMPG 0  XMPT 1  XMKP 0  XMKPL abut  XMP1 0  XMP2 0
} {XMPS XMPG} {XMPS 0.3}]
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

# The sleep pairs: XMP2S beside the output pull-up, XMN2S in series under
# XMN2, and the second pair (XMN2T, XMN2B) mirrored about their shared VSS
load mloff_driver
set driver_right [pmos_row mloff_driver {XMP1 0  XMP2 0  XMP2S 0} {}]
nmos_row mloff_driver {XMN1 0 XMP1  XMN2 0 XMP2  XMN2S 0 abut  XMN2T 0 abut  XMN2B 0 abut}
set driver_vdd [pmos_well mloff_driver {XMP1 XMP2 XMP2S} $driver_right]
supply {XMP1.S XMP2.S XMP2S.S} [expr {$driver_vdd + 0.2}]
supply {XMN1.S XMN2S.S} $vss_mid
wire mloff_driver MID     1 {XMP1.D XMN1.D XMP2.G XMN2.G XMN2B.G}
wire mloff_driver SLEEP_B 2 {XMP2S.G XMN2S.G XMN2T.G}
wire mloff_driver TRIG    4 {XMP1.G XMN1.G}
wire mloff_driver MLOFF   5 {XMP2.D XMN2.D XMP2S.D XMN2B.S}


# =============================================================================
# Sense column
# =============================================================================
# The sense column's vertical lines are Metal4, at the floorplan's x from the
# column's left edge. A via stack lands each on its net in the amplifier or
# the driver, where no Metal3 riser is near.

set amp_offset 0.6

proc column_line {net x1 y1 y2} {
    set half [expr {$net in {VDD VSS} ? $::strap_width / 2 : 0.1}]
    set x [expr {$x1 + [set ::x_[string tolower $net]]}]
    rect m4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    return $x
}

# Metal2 up to Metal4 at one point. The middle pads are stretched to their
# minimum area, along a rail when the stack starts on Metal1 and otherwise
# across the channel tracks.
proc stack {x y {from 2}} {
    if {$from == 1} {
        via 1 $x $y h h
        rect m2 [expr {$x - 0.375}] [expr {$y - 0.1}] [expr {$x + 0.375}] [expr {$y + 0.1}]
        rect m3 [expr {$x - 0.375}] [expr {$y - 0.1}] [expr {$x + 0.375}] [expr {$y + 0.1}]
    } else {
        rect m3 [expr {$x - 0.1}] [expr {$y - 0.375}] [expr {$x + 0.1}] [expr {$y + 0.375}]
    }
    via 2 $x $y h v
    via 3 $x $y v v
}

# Lines, ties and the amplifier's own landings, amplifier at x, y
proc amp_column {amp_x amp_y top {lines {MLEN_B VSS MLRST MLOFF SLEEP_B VDD}}} {
    global tracks amp_vdd vss_mid
    set left [expr {$amp_x - $::amp_offset}]
    foreach net $lines {
        set x($net) [column_line $net $left 0 $top]
    }
    foreach {net index} {MLEN_B 5 MLOFF 5 MLRST 0} {
        if {![info exists x($net)]} continue
        lassign [dict get $tracks sense_amp $net] x1 x2 y
        set to [expr {$x($net) - $amp_x}]
        rect m2 [expr {$amp_x + min($x1, $to - 0.145)}] [expr {$amp_y + $y - 0.1}] \
            [expr {$amp_x + max($x2, $to + 0.145)}] [expr {$amp_y + $y + 0.1}]
        stack $x($net) [expr {$amp_y + $y}]
    }
    stack $x(VSS) [expr {$amp_y + $vss_mid}] 1
    stack $x(VDD) [expr {$amp_y + $amp_vdd + 0.2}] 1
    return [array get x]
}

# =============================================================================
# Rows
# =============================================================================

# Digits with their ML vias, the ML wire and the sense amplifier
proc row {cell digits {y 0}} {
    global pitch ml_x lift
    load $cell
    for {set digit 0} {$digit < $digits} {incr digit} {
        set x [expr {$digit * $pitch}]
        place compare $x [expr {$y + $lift}]
        foreach leg {0 1} {
            via 1 [expr {$x + [lindex $ml_x $leg]}] [expr {$y + $lift}] h h
        }
    }
    set amp_x [expr {$::sense_x + $::amp_offset}]
    if {$y == 0} {place sense_amp $amp_x $lift}
    rect m2 [expr {[lindex $ml_x 0] - 0.145}] [expr {$y + $lift - 0.1}] \
        [expr {($y == 0 ? $amp_x + $::ml_entry : ($digits - 1) * $pitch + [lindex $ml_x 1] + 0.145)}] \
        [expr {$y + $lift + 0.1}]
    return $amp_x
}

proc track_pin {cell net x {dy 0}} {
    lassign [dict get $::tracks $cell $net] x1 - y
    pin $net m2 [expr {$x + $x1 + 0.15}] [expr {$y + $dy}]
}

proc digit_x {digit offsets} {lmap offset $offsets {expr {$digit * $::pitch + $offset}}}

proc vss_rail_at {x1 x2 y} {
    rect m1 $x1 $y $x2 [expr {$y + 0.4}]
    rect psd [expr {$x1 + 0.1}] [expr {$y + 0.05}] [expr {$x2 - 0.1}] [expr {$y + 0.35}]
    rect psc [expr {$x1 + 0.17}] [expr {$y + 0.12}] [expr {$x2 - 0.17}] [expr {$y + 0.28}]
}

set row_width [expr {$sense_x + $sense_width}]
set amp_top   [expr {$lift + $amp_vdd + 0.65}]

# Word -------------------------------------------------------------------------
# D1 and D2 leave the band on Metal3 at its top edge, into the cell pair
# above, and the four bit lines of each digit cross the band on Metal4.

set amp_x [row word_sense 16]
vss_rail_at 0 $row_width 0
set d_via_y [expr {$lift + [lindex $strap_y 0]}]
for {set digit 0} {$digit < 16} {incr digit} {
    set x0 [expr {$digit * $pitch}]
    foreach gate [digit_x $digit $d_x] line [list $x_d1 $x_d2] leg {1 2} {
        set line [expr {$x0 + $line}]
        via 1 $gate $d_via_y v h
        rect m2 [expr {min($gate, $line) - 0.15}] [expr {$d_via_y - 0.1}] \
            [expr {max($gate, $line) + 0.15}] [expr {$d_via_y + 0.4}]
        via 2 $line $d_via_y h v
        rect m3 [expr {$line - 0.1}] $d_via_y [expr {$line + 0.1}] $band_height
        pin D${leg}_$digit m3 $line [expr {$band_height - 0.1}]
        pin SL${leg}_$digit m3 [expr {$x0 + [set x_sl$leg]}] [expr {$band_height - 0.1}]
    }
    foreach net {BL1 BLB1 BL2 BLB2} {
        set x [expr {$x0 + [set x_[string tolower $net]]}]
        rect m4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $band_height
        pin ${net}_$digit m4 $x [expr {$band_height - 0.1}]
    }
}
array set column [amp_column $amp_x $lift $amp_top]
foreach net {MLEN_B MLOFF MLRST SLEEP_B} {pin $net m4 $column($net) [expr {$amp_top - 0.1}]}

# MLSO leaves on Metal2 at the row's right edge.
lassign [dict get $tracks sense_amp MLSO] - x2 y
rect m2 [expr {$amp_x + $x2 - 0.2}] [expr {$lift + $y - 0.1}] $row_width [expr {$lift + $y + 0.1}]
pin MLSO m2 [expr {$row_width - 0.1}] [expr {$lift + $y}]
pin ML m2 [expr {$amp_x - 0.3}] $lift
foreach net {G TRIG} {track_pin sense_amp $net $amp_x $lift}
pin VDD m4 $column(VDD) [expr {$amp_top - 0.1}]
pin VSS m1 0.2 0.2
write_leaf word_sense $row_width $amp_top

# Dummy ------------------------------------------------------------------------
# Every key digit holds the key (D1 on SL2, D2 on SL1). Six replica digits in
# a second band above the first six key digits take SL1 on VDD and SL2 on VSS,
# which stores 0 against a key of 0, on a second strip of the match line
# joined to the first at digit 0. mloff_driver sits over the amplifier.

set keys     16
set replicas 6
set amp_x    [row dummy_sense $keys]
set replica_y [expr {$band_height + 0.3}]
row dummy_sense $replicas $replica_y
vss_rail_at 0 $row_width 0
vss_rail_at 0 [expr {$replicas * $pitch}] $replica_y

foreach band [list 0 $replica_y] count [list $keys $replicas] {
    for {set digit 0} {$digit < $count} {incr digit} {
        lassign [digit_x $digit [list $x_sl1 $x_sl2]] sl1 sl2
        foreach from [digit_x $digit $d_x] to [list $sl2 $sl1] y $strap_y {
            set y [expr {$band + $lift + $y}]
            via 1 $from $y v h
            rect m2 [expr {min($from, $to) - 0.145}] [expr {$y - 0.1}] \
                [expr {max($from, $to) + 0.145}] [expr {$y + 0.1}]
            via 2 $to $y h v
        }
        if {$band == 0} {
            pin SL1_$digit m3 $sl1 0.1
            pin SL2_$digit m3 $sl2 0.1
        } else {
            via 2 $sl1 [expr {$band + $lift + $key_vdd_y}] h v
            rail_drop $sl2 [expr {$band + $lift + $vss_mid}]
        }
    }
}

# The replica band's rail joins the row's on Metal3 beside digit 1's stack.
set tie_x [expr {$pitch + ($x_d1 + $x_d2) / 2}]
rail_drop $tie_x 0.2
rect m3 [expr {$tie_x - 0.1}] 0.2 [expr {$tie_x + 0.1}] [expr {$replica_y + 0.2}]
rail_drop $tie_x [expr {$replica_y + 0.2}]

# Second strip of the match line
set join_x [expr {($x_d1 + $x_d2) / 2}]
via 2 $join_x $lift h v
rect m3 [expr {$join_x - 0.1}] $lift [expr {$join_x + 0.1}] [expr {$replica_y + $lift}]
via 2 $join_x [expr {$replica_y + $lift}] h v

# mloff_driver over the amplifier, its rails on the column's straps
set driver_x [expr {$amp_x + $amp_offset}]
set driver_y [expr {$amp_top + $lift + 1.0}]
place mloff_driver $driver_x $driver_y
set top [expr {$driver_y + $driver_vdd + 0.65}]
array set column [amp_column $amp_x $lift $top]
rect m1 [expr {$driver_x - 0.31}] [expr {$driver_y + $vss_top - 0.4}] \
    [expr {$sense_x + $x_vdd + 0.2}] [expr {$driver_y + $vss_top}]
rect m1 [expr {$driver_x - 0.31}] [expr {$driver_y + $driver_vdd}] \
    [expr {$sense_x + $x_vdd + 0.2}] [expr {$driver_y + $driver_vdd + 0.4}]
stack $column(VSS) [expr {$driver_y + $vss_mid}] 1
stack $column(VDD) [expr {$driver_y + $driver_vdd + 0.2}] 1

# Replica VDD, across the band to the VDD strap
set vdd_y [expr {$replica_y + $lift + $key_vdd_y}]
rect m2 [expr {$x_sl1 - 0.145}] [expr {$vdd_y - 0.1}] [expr {$column(VDD) + 0.145}] [expr {$vdd_y + 0.1}]
stack $column(VDD) $vdd_y

# TRIG up, MLOFF and SLEEP_B across to the driver's tracks
lassign [dict get $tracks sense_amp TRIG] x1 x2 y
set column(TRIG_DUMMY) [expr {$sense_x + $x_trig_dummy}]
stack $column(TRIG_DUMMY) [expr {$lift + $y}]
lassign [dict get $tracks mloff_driver TRIG] - - trig_y
rect m4 [expr {$column(TRIG_DUMMY) - 0.1}] [expr {$lift + $y - 0.145}] \
    [expr {$column(TRIG_DUMMY) + 0.1}] [expr {$driver_y + $trig_y + 0.145}]
foreach {net cell} {TRIG mloff_driver MLOFF mloff_driver SLEEP_B mloff_driver} {
    lassign [dict get $tracks $cell $net] x1 x2 y
    set to [expr {$column([expr {$net eq "TRIG" ? "TRIG_DUMMY" : $net}]) - $driver_x}]
    rect m2 [expr {$driver_x + min($x1, $to - 0.145)}] [expr {$driver_y + $y - 0.1}] \
        [expr {$driver_x + max($x2, $to + 0.145)}] [expr {$driver_y + $y + 0.1}]
    stack [expr {$driver_x + $to}] [expr {$driver_y + $y}]
}

pin ML m2 [expr {$amp_x - 0.3}] $lift
foreach net {MLEN_B MLRST SLEEP_B} {pin $net m4 $column($net) 0.1}
pin MLOFF m4 $column(MLOFF) 0.1
track_pin sense_amp TRIG $amp_x $lift
pin VDD m4 $column(VDD) 0.1
pin VSS m1 0.2 0.2
write_leaf dummy_sense $row_width $top

# Filler ------------------------------------------------------------------------
# The sense column beside a cell pair band: the column's lines alone.

load sense_filler
set filler_height [expr {$row_pitch - $amp_top}]
foreach net {MLEN_B VSS MLRST MLOFF SLEEP_B VDD} {
    set filler_line($net) [column_line $net 0 0 $filler_height]
    pin $net m4 $filler_line($net) [expr {$filler_height - 0.1}]
}

# Rails across the column, the VSS one on the next amplifier's rail, and
# the decoupling capacitor in an n-well that joins the amplifier's below
load_sizes sense_filler
vdd_rail 0 $sense_width 0.3
vss_rail_at 0 $sense_width [expr {$filler_height - 0.4}]
device sense_filler XMC 0 top
lassign [diffusion XMC] left right
lassign [first XMC D] - y
set w [size sense_filler XMC w]
shift XMC [expr {$sense_width / 2 - ($left + $right) / 2}] [expr {1.2 + $w / 2 - $y}]
supply {XMC.D XMC.S} 0.5
lassign [first XMC G] x y
rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$filler_height - 0.2}]
rect nwell 0 0 $sense_width [expr {1.2 + $w + 0.31}]
stack $filler_line(VDD) 0.5 1
stack $filler_line(VSS) [expr {$filler_height - 0.2}] 1
write_leaf sense_filler $sense_width $filler_height
