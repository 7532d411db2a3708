# =============================================================================
# core.tcl  Every drawn leaf of the macro from the kit device generators
# =============================================================================
# WRAMSA_PARTS names the parts to draw (default: all of them), so that one
# part can be redrawn alone while it is worked on.

set out build/layout
file mkdir $out

foreach file {primitives floorplan} {
    if {[catch {source layout/$file.tcl} message]} {
        puts stderr "layout/$file.tcl: $message"
        exit 1
    }
}

set leaves {
    sense  {word_sense dummy_sense sense_filler}
    array  {bitcell cell_pair wl_row}
    column {write_column vddp_decap sl_column en_driver rst_driver}
    corner {sleep_buffer array_switch driver_header}
}
set parts [lmap part [dict keys $leaves] {
    expr {[file exists layout/$part.tcl] ? $part : [continue]}
}]
if {[info exists env(WRAMSA_PARTS)] && $env(WRAMSA_PARTS) ne ""} {
    set parts $env(WRAMSA_PARTS)
}
foreach part $parts {
    foreach cell [dict get $leaves $part] {
        file delete -force $out/$cell.gds
    }
}
# A script error would otherwise leave Magic at its prompt and exit 0.
foreach part $parts {
    if {[catch {source layout/$part.tcl} message]} {
        puts stderr "layout/$part.tcl: $message\n$::errorInfo"
        exit 1
    }
}

# =============================================================================
# Picture
# =============================================================================
# Not listed for sign-off: one word row over the column band, with the dummy
# row above it and the word-line column at the left, abutted as the floorplan
# places them, for doc/layout.png.

if {[llength $parts] == [dict size $leaves]} {
    load macro_slice
    set y 0
    foreach cell {write_column vddp_decap sl_column} {
        for {set digit 0} {$digit < $digits} {incr digit} {
            getcell $cell child 0 0 parent [um [expr {$digit * $digit_pitch}]] [um $y]
        }
        set height($cell) [expr {[lindex [box values] 3] - $y}]
        set y [expr {$y + $height($cell)}]
    }
    getcell rst_driver child 0 0 parent [um $sense_x] 0um
    getcell en_driver child 0 0 parent [um $sense_x] [um [expr {$y - $height(sl_column)}]]
    set corner 0
    foreach cell {sleep_buffer array_switch driver_header} {
        getcell $cell child 0 0 parent [um [expr {-$wl_width}]] [um $corner]
        set corner [expr {[lindex [box values] 3]}]
    }
    getcell wl_row child 0 0 parent [um [expr {-$wl_width}]] [um $y]
    getcell word_sense child 0 0 parent 0um [um $y]
    set amp_top [lindex [box values] 3]
    for {set digit 0} {$digit < $digits} {incr digit} {
        getcell cell_pair child 0 0 parent [um [expr {$digit * $digit_pitch}]] [um [expr {$y + $band_height}]]
    }
    getcell sense_filler child 0 0 parent [um $sense_x] [um $amp_top]
    getcell dummy_sense child 0 0 parent 0um [um [expr {$y + $row_pitch}]]
    gds write $out/macro_slice.gds
}

quit -noprompt
