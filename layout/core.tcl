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
    sense  {word_sense dummy_sense sense_filler sense_rows}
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

quit -noprompt
