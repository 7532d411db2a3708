# =============================================================================
# line_load.test  tcltest cases for tools/line_load.tcl
# =============================================================================
# Run with: tclsh tests/line_load.test

package require Tcl 8.6
package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tools line_load.tcl]

proc carried {name net} {
    set netlist [line_load::read_netlist [file join $::cases $name]]
    format %.3f [expr {[line_load::carried $netlist $net] * 1e15}]
}

# Extracted netlists of the three leaves with known capacitances, written
# into the temporary directory. Digit d's search lines carry d fF and its
# bit lines d + 0.5 fF in the band, and 2 fF and 4 fF on the pair.
proc leaves {directory {skip ""}} {
    file mkdir $directory
    set channel [open [file join $directory cell_pair.spice] w]
    puts $channel ".subckt cell_pair WL BL1 BLB1 BL2 BLB2 D1 D2 VDDA VSSA VDD VSS SL1 SL2"
    puts $channel "C1 SL1 VSS 1f\nC2 SL2 VSS 3f\nC3 BL1 BLB1 4f\nC4 BL2 VSS 2f\nC5 BLB2 VSS 6f"
    puts $channel ".ends cell_pair"
    close $channel
    lassign [line_load::lines] sl bl
    set channel [open [file join $directory word_sense.spice] w]
    puts $channel ".subckt word_sense [join $sl] MLEN_B MLOFF MLRST VDD VSS [join $bl] SLEEP_B"
    set index 0
    for {set digit 0} {$digit < 16} {incr digit} {
        foreach net [list SL1_$digit SL2_$digit] {puts $channel "C[incr index] $net VSS ${digit}f"}
        foreach line {BL1 BLB1 BL2 BLB2} {puts $channel "C[incr index] ${line}_$digit VSS [expr {$digit + 0.5}]f"}
    }
    puts $channel "C[incr index] MLEN_B VSS 1f\nC[incr index] MLRST MLOFF 2f\nC[incr index] SLEEP_B VSS 3f"
    puts $channel ".ends word_sense"
    close $channel
    if {$skip ne "sense_filler"} {
        set channel [open [file join $directory sense_filler.spice] w]
        puts $channel ".subckt sense_filler MLEN_B MLOFF MLRST SLEEP_B VDD VSS\nC1 MLEN_B VSS 0.5f\n.ends sense_filler"
        close $channel
    }
}

test number-suffixes {SI suffixes and exponents} -body {
    lmap text {2.2f 3p 1.5e-15 1meg 0.5} {format %.4g [line_load::number $text]}
} -result {2.2e-15 3e-12 1.5e-15 1e+06 0.5}

test number-garbled {a word that is no number fails} -body {
    line_load::number 2.2ff
} -returnCodes error -match glob -result {not a number*}

test carried-known {hierarchy, parameters, coupling and a line on both ends} -body {
    list [carried line_load_known.sp line] [carried line_load_known.sp other]
} -result {11.500 3.500}

test carried-swapped {ports map by position} -body {
    list [carried line_load_swapped.sp line] [carried line_load_swapped.sp other]
} -result {7.500 7.500}

test read-garbled {a subcircuit with no .ends fails} -body {
    line_load::read_netlist [file join $cases line_load_garbled.sp]
} -returnCodes error -match glob -result {*.subckt pair inside leaf, which has no .ends}

test read-missing {a missing netlist fails} -body {
    line_load::read_netlist [file join $cases no_such_netlist.sp]
} -returnCodes error -match glob -result {couldn't open*}

test carried-ports {an instance with too few nodes fails} -body {
    carried line_load_ports.sp line
} -returnCodes error -match glob -result {*has 3 ports, the instance 2 nodes}

test shares-known {shares of one row from known leaves} -body {
    set directory [file join [temporaryDirectory] leaves_known]
    leaves $directory
    set shares [line_load::shares $directory]
    file delete -force $directory
    lmap key {pair_sl pair_bl band_sl band_bl amp_mlen_b amp_mlrst amp_mloff amp_sleep_b} {
        format %.2f [expr {[dict get $shares $key] * 1e15}]
    }
} -result {2.00 4.00 7.50 8.00 1.50 2.00 2.00 3.00}

test shares-missing {a missing leaf fails} -body {
    set directory [file join [temporaryDirectory] leaves_missing]
    leaves $directory sense_filler
    set code [catch {line_load::shares $directory} message]
    file delete -force $directory
    list $code [string match "no extracted netlist*sense_filler.spice" $message]
} -result {1 1}

test check-load-moved {a committed share off the extraction is reported} -body {
    set directory [file join [temporaryDirectory] leaves_check]
    leaves $directory
    set file [file join [temporaryDirectory] load_word.spice]
    set shares [line_load::shares $directory]
    dict set shares band_sl [expr {[dict get $shares band_sl] * 2}]
    set channel [open $file w]
    puts $channel [line_load::load_word $shares "a known case"]
    close $channel
    set moved [line_load::check_load $file $directory]
    file delete -force $directory $file
    list [llength $moved] [string match "band_sl 15.000 fF*7.500 fF extracted" [lindex $moved 0]]
} -result {1 1}

test check-load-same {the written file checks clean} -body {
    set directory [file join [temporaryDirectory] leaves_same]
    leaves $directory
    set file [file join [temporaryDirectory] load_same.spice]
    set channel [open $file w]
    puts $channel [line_load::load_word [line_load::shares $directory] "a known case"]
    close $channel
    set moved [line_load::check_load $file $directory]
    file delete -force $directory $file
    set moved
} -result {}

test run-netlist-extracted {a run folder's extracted leaf stands over the deck's own} -body {
    set netlist [line_load::run_netlist [file join $cases line_load_run]]
    format %.3f [expr {[line_load::carried $netlist line] * 1e15}]
} -result 7.000

test run-netlist-missing {a run folder with no cells.spice fails} -body {
    set directory [file join [temporaryDirectory] run_missing]
    file mkdir $directory
    file copy -force [file join $cases line_load_run run.sp] $directory
    set failed [catch {line_load::run_netlist $directory} message]
    file delete -force $directory
    list $failed [string match "no *cells.spice" $message]
} -result {1 1}

cleanupTests
