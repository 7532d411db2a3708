# =============================================================================
# sense.tcl  Compare band, sense amplifier and the word and dummy rows
# =============================================================================

foreach cell {compare sense_amp mloff_driver} {load_sizes $cell}

# =============================================================================
# Row geometry
# =============================================================================

set pitch      $digit_pitch
set half_pitch [expr {$digit_pitch / 2}]

set compare_nmos [widest_nmos compare]
set block_nmos   [widest_nmos {sense_amp mloff_driver}]
block_geometry $block_nmos $compare_nmos

# Dummy digit straps, clear of the SL via pads (0.85 um over a gate contact)
set strap1    [expr {max($compare_nmos, 0.3) / 2 + 0.23 + 0.85 + 0.31}]
set strap_y   [list $strap1 [expr {$strap1 + 0.42}]]
set key_vdd_y [expr {$strap1 + 0.85}]
set row_top   [expr {$key_vdd_y + 0.25}]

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
