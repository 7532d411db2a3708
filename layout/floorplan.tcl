# =============================================================================
# floorplan.tcl  Pitches and line positions shared by the leaves
# =============================================================================
# Every leaf is drawn with its lower left corner at the origin. Lines that
# cross a leaf leave it at the same place on the opposite edge, so leaves
# abut with no wire between them.

# -----------------------------------------------------------------------------
# Digit columns
# -----------------------------------------------------------------------------
# x within one 3.2 um digit, digit d starting at d * digit_pitch. Metal3 and
# Metal4 lines are 0.2 um wide on seven slots 0.45 um apart, so a via stack
# can land on any slot that no line holds at that height.

set digit_pitch 3.2
set digits      16
set line_width  0.2

# Metal3, vertical. SL1 and SL2 run through every row; D1 and D2 run only
# from the cell_pair down into the compare band below it.
set x_sl1 0.68
set x_d1  1.13
set x_d2  2.03
set x_sl2 2.48

# Metal4, vertical, through every row
set x_bl2  0.23
set x_bl1  1.58
set x_blb1 2.03
set x_blb2 2.93

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
# A word row is word_sense's compare band with a cell_pair over each digit.
# The sense amplifier at the row's right end is taller than the band, and
# sense_filler takes the rest of the row pitch above it.

set band_height 4.0
set pair_height 9.0
set row_pitch   [expr {$band_height + $pair_height}]

# -----------------------------------------------------------------------------
# Sense column
# -----------------------------------------------------------------------------
# Right of digit 15. Its vertical lines are Metal4, x from the column's left
# edge, with the two supply straps 1.2 um wide.

set sense_x     [expr {$digits * $digit_pitch}]
set sense_width 12.8

set x_mlen_b  0.8
set x_vss     2.8
set x_mlrst   6.25
set x_mloff   8.45
set x_sleep_b 9.65
set x_vdd     11.6
set strap_width 1.2

# The dummy's TRIG rises from its amplifier to mloff_driver above it.
set x_trig_dummy 9.05

# -----------------------------------------------------------------------------
# Column band
# -----------------------------------------------------------------------------
# Under the array, from the bottom: write_column, vddp_decap and sl_column,
# each one digit wide. The search inputs rise on Metal3 under the search
# lines, and the data inputs enter write_column from its bottom edge.

set x_slin1  $x_sl1
set x_slin2  $x_sl2
set x_data1  $x_d1
set x_data2  $x_d2

# -----------------------------------------------------------------------------
# Word-line column
# -----------------------------------------------------------------------------
# Left of digit 0: one wl_row a row, the corner leaves under them.

set wl_width 6.4

# Vertical Metal4 straps of the word-line column, x from its left edge,
# 0.7 um wide; SLEEP is 0.2 um wide.
set x_wl_vdd   0.7
set x_wl_vdda  1.7
set x_wl_vssa  2.7
set x_wl_vss   3.7
set x_wl_vddp  4.7
set x_wl_sleep 5.75
set wl_strap_width 0.7

# The compare band's VSS rail, Metal1 along its bottom edge
set band_vss_y1 0.0
set band_vss_y2 0.4
