# =============================================================================
# model.tcl  Model bench: block runs, Icarus model and transistor search
# =============================================================================
# Usage: tclsh tools/model.tcl
#
# Run by signoff as the command of bench model, from the project root, with
# SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set. Every
# parameter of rtl/tcam_model.sv is measured at the corner in its own short
# ngspice run, never in the search that the model is compared with.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] margin.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable stdcell {ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice}

    # digits that mismatch the key in the transistor search
    variable words {0 1 2 16}
}

# -----------------------------------------------------------------------------
# Waveform
# -----------------------------------------------------------------------------

# First crossing of level in direction rise or fall at or after x = from,
# interpolated. xs is the time or the swept voltage.
proc model::crossing {xs ys level edge {from -Inf}} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not $edge"
    }
    set count [llength $ys]
    for {set k 1} {$k < $count} {incr k} {
        set x1 [lindex $xs $k]
        if {$x1 < $from} {
            continue
        }
        set y0 [lindex $ys [expr {$k - 1}]]
        set y1 [lindex $ys $k]
        if {($edge eq "rise" && $y0 < $level && $y1 >= $level)
                || ($edge eq "fall" && $y0 > $level && $y1 <= $level)} {
            set x0 [lindex $xs [expr {$k - 1}]]
            set x [expr {$x0 + ($x1 - $x0) * ($level - $y0) / ($y1 - $y0)}]
            if {$x >= $from} {
                return $x
            }
        }
    }
    error "no ${edge} through [format %.4g $level]"
}

# Trapezoidal integral over the whole trace.
proc model::integral {xs ys} {
    set sum 0.0
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set j [expr {$k - 1}]
        set sum [expr {$sum + 0.5 * ([lindex $ys $j] + [lindex $ys $k])
                       * ([lindex $xs $k] - [lindex $xs $j])}]
    }
    return $sum
}

# Highest value between two times, the ends interpolated.
proc model::peak {xs ys from to} {
    set top [margin::value_at $xs $ys $from]
    set last [margin::value_at $xs $ys $to]
    if {$last > $top} {
        set top $last
    }
    foreach x $xs y $ys {
        if {$x > $from && $x < $to && $y > $top} {
            set top $y
        }
    }
    return $top
}

# Time by which the charge delivered by current from time from to time to
# lags a step of its final value at from.
proc model::charge_lag {xs ys from to} {
    if {$to <= $from} {
        error "charge window ends before it starts"
    }
    set final [margin::value_at $xs $ys $to]
    if {$final <= 0} {
        error "current at the end is [format %.4g $final], not positive"
    }
    set charge 0.0
    set x0 $from
    set y0 [margin::value_at $xs $ys $from]
    foreach x $xs y $ys {
        if {$x <= $from} {
            continue
        }
        if {$x >= $to} {
            break
        }
        set charge [expr {$charge + 0.5 * ($y0 + $y) * ($x - $x0)}]
        set x0 $x
        set y0 $y
    }
    set charge [expr {$charge + 0.5 * ($y0 + $final) * ($to - $x0)}]
    return [expr {$to - $from - $charge / $final}]
}

proc model::positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$name is [format %.4g $value], not positive"
    }
    return $value
}

# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------
# Every result is in volts, amperes, farads, ohms and seconds.

# dc.raw: ML swept with three words on it. V_SW where G falls through VDD/2,
# I_LEAK of the matched word at V_SW, I_ST into the fed word at V_SW / 2,
# and R_LEG where the one-leg word draws I_ST more than the matched word.
proc model::measure_dc {raw vdd} {
    set sweep [margin::trace $raw v-sweep]
    set gate  [margin::trace $raw g_leak]
    set leak  [margin::trace $raw i(vlk)]
    set leg   [margin::trace $raw i(vlg)]
    set feed  [margin::trace $raw i(vst)]

    set v_sw [positive V_SW [crossing $sweep $gate [expr {0.5 * $vdd}] fall]]
    set i_leak [margin::value_at $sweep $leak $v_sw]
    set i_st [positive I_ST [expr {-[margin::value_at $sweep $feed [expr {0.5 * $v_sw}]]}]]
    if {abs($i_leak) >= $i_st} {
        error "leakage [format %.4g $i_leak] A is not below the start current"
    }

    set one_leg {}
    foreach both $leg matched $leak {
        lappend one_leg [expr {$both - $matched}]
    }
    set v_miss [crossing $sweep $one_leg $i_st rise]
    set r_leg [positive R_LEG [expr {$v_miss / $i_st}]]
    return [dict create v_sw $v_sw i_leak $i_leak i_st $i_st r_leg $r_leg v_miss_1 $v_miss]
}

# charge.raw: each line forced from ground to V_SW with the feed off. The
# source's current is negative while it charges the line.
proc model::measure_charge {raw} {
    set times [margin::trace $raw time]
    set result {}
    foreach {name line source} {c_ml ml_w i(vmw) c_dum ml_d i(vmd)} {
        set volts [margin::trace $raw $line]
        set swing [positive "final $line" [lindex $volts end]]
        set charge [expr {-[integral $times [margin::trace $raw $source]]}]
        dict set result $name [positive $name [expr {$charge / $swing}]]
    }
    return $result
}

# timing.raw: the word and the dummy forced as ramps from reset, and a third
# word held at ground. t_EN is the lag of the feed's charge into the held
# line behind a step at MLEN, up to the ramped word's trip, where the feed
# must have settled. TRIG is fitted with a delayed exponential through its
# crossings of half and 0.9 VDD.
proc model::measure_timing {raw vdd v_sw} {
    set times [margin::trace $raw time]
    set half [expr {0.5 * $vdd}]

    set t_mlen [crossing $times [margin::trace $raw mlen] $half rise]
    set t_trip [crossing $times [margin::trace $raw ml_w] $v_sw rise]
    set t_half [crossing $times [margin::trace $raw trig_w] $half rise $t_trip]
    set t_top [crossing $times [margin::trace $raw trig_w] [expr {0.9 * $vdd}] rise $t_half]
    set t_mlso [crossing $times [margin::trace $raw mlso_w] $half rise $t_trip]
    set t_dummy_trip [crossing $times [margin::trace $raw ml_d] $v_sw rise]
    set t_dummy_trig [crossing $times [margin::trace $raw trig_d] $half rise $t_dummy_trip]
    set t_off [crossing $times [margin::trace $raw mloff] $half rise $t_dummy_trig]

    # feed start
    set feed [margin::trace $raw i(vms)]
    set final [margin::value_at $times $feed $t_trip]
    set before [margin::value_at $times $feed [expr {$t_trip - 100e-12}]]
    if {abs($final - $before) > 0.01 * abs($final)} {
        error "feed current has not settled by the trip"
    }
    set t_en [charge_lag $times $feed $t_mlen $t_trip]

    # trigger node
    set tau_t [expr {($t_top - $t_half) / log(5.0)}]
    set delay [expr {$t_half - $t_trip - $tau_t * log(2.0)}]
    if {$delay < 0} {
        error "TRIG rises slower than an exponential from the trip"
    }

    return [dict create \
        t_en    [positive t_EN $t_en] \
        t_out   [positive t_OUT [expr {$t_mlso - $t_trip}]] \
        t_trig  $delay \
        tau_t   [positive tau_T $tau_t] \
        t_dum   [positive t_DUM [expr {$t_dummy_trig - $t_dummy_trip}]] \
        t_off   [positive t_OFF [expr {$t_off - $t_dummy_trig}]]]
}

# search.raw: MLEN at the pin to the matched MLSO, and for each word its
# highest ML from MLEN to MLOFF and its TRIG at MLOFF.
proc model::measure_search {raw vdd v_sw} {
    variable words
    set times [margin::trace $raw time]
    set half [expr {0.5 * $vdd}]

    set t_mlen [crossing $times [margin::trace $raw mlen] $half rise]
    set t_mlso [crossing $times [margin::trace $raw mlso_k0] $half rise $t_mlen]
    set t_mloff [crossing $times [margin::trace $raw mloff] $half rise $t_mlen]
    set result [dict create search_time [expr {$t_mlso - $t_mlen}] \
                    mloff_time [expr {$t_mloff - $t_mlen}]]
    foreach k $words {
        set line [margin::trace $raw ml_k$k]
        set trig [margin::trace $raw trig_k$k]
        dict set result headroom_k$k [expr {$v_sw - [peak $times $line $t_mlen $t_mloff]}]
        dict set result trig_k$k [margin::value_at $times $trig $t_mloff]
    }
    return $result
}

# Absolute error of a model figure against the transistors', in percent.
proc model::error_pct {name model sense} {
    foreach value [list $model $sense] {
        if {![string is double -strict $value] || [catch {expr {$value + 0.0}}]} {
            error "$name: [list $value] is not a number"
        }
    }
    if {$sense <= 0} {
        error "$name of the transistors is [format %.4g $sense], not positive"
    }
    return [expr {100.0 * abs($model - $sense) / $sense}]
}

# Lines "name = number" of the model testbench. Every line must parse and
# every name in names must be there.
proc model::read_figures {path names} {
    if {![file exists $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set figures {}
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = ([-+]?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)$} $line -> name value]} {
            error "unparsed line [list $line] in $path"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no $name in $path"
        }
    }
    return $figures
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Writes DIR/NAME.sp from benches/model/NAME.sp, runs ngspice on it and
# returns NAME.raw read back.
proc model::spice {name fields parameters} {
    variable root
    variable stdcell
    set directory [environment SIGNOFF_DIR]

    set includes [list \
        ".include [environment SIGNOFF_HEADER]" \
        ".include [environment SIGNOFF_NETLIST]" \
        ".include [file join [environment PDK_ROOT] $stdcell]" \
        ".include [file join $root cells periphery.spice]" \
        ".include [file join $root cells load_word.spice]" \
        ".include [file join $root cells sense_filler.spice]" \
        ".include [file join $root cells sleep_buffer.spice]" \
        ".include [file join $root cells driver_header.spice]"]
    dict for {parameter value} $parameters {
        lappend includes [format ".param %-7s = %.6g" $parameter $value]
    }

    set channel [open [file join $root benches model $name.sp] r]
    set text [read $channel]
    close $channel
    set text [string map [list @INCLUDES@ [join $includes "\n"] @ROOT@ $root {*}$fields] $text]
    if {[regexp {@[A-Z]+@} $text field]} {
        error "$name.sp: field $field left unfilled"
    }
    set deck [file join $directory $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set log [file join $directory $name.log]
    set raw [file join $directory $name.raw]
    file delete $raw
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $name.sp, see $log: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(?:[Ee]rror|aborted|too small).*$} $text line]} {
        error "ngspice reported [list $line] on $name.sp"
    }
    return [margin::read_raw $raw]
}

# Compiles and runs the model testbench; returns its figures.
proc model::icarus {parameters} {
    variable root
    variable words
    set directory [environment SIGNOFF_DIR]
    set image [file join $directory model_tb.vvp]
    exec iverilog -g2012 -Wall -s model_tb -o $image \
        [file join $root rtl tcam_model.sv] [file join $root benches model model_tb.sv] 2>@1

    set arguments {}
    dict for {name value} $parameters {
        lappend arguments [format "+%s=%.6g" $name $value]
    }
    set output [file join $directory model_tb.txt]
    exec vvp -n $image {*}$arguments > $output 2>@1

    set names {model_search_time_ns model_mloff_ns}
    foreach k $words {
        lappend names model_trig_k${k}_mv
        if {$k > 0} {
            lappend names model_headroom_k${k}_mv
        }
    }
    return [read_figures $output $names]
}

proc model::run {} {
    variable words
    set vdd [positive SIGNOFF_VDD [environment SIGNOFF_VDD]]
    cd [environment SIGNOFF_DIR]

    # static parameters and capacitances
    set dc [measure_dc [spice dc [list @VDD@ $vdd] {}] $vdd]
    set v_sw [dict get $dc v_sw]
    set charge [measure_charge [spice charge {} [dict create vsw $v_sw]]]

    # delays, each line ramped at its own charging slope
    set feed [expr {[dict get $dc i_st] - [dict get $dc i_leak]}]
    set slope_w [expr {$feed / [dict get $charge c_ml]}]
    set slope_d [expr {$feed / [dict get $charge c_dum]}]
    set stop [expr {0.5e-9 + $v_sw / $slope_d + 1.5e-9}]
    set timing [measure_timing [spice timing [list @STOP@ $stop] \
        [dict create slope_w $slope_w slope_d $slope_d]] $vdd $v_sw]

    # model
    set parameters [dict create \
        i_st_ua    [expr {1e6 * [dict get $dc i_st]}] \
        i_leak_na  [expr {1e9 * [dict get $dc i_leak]}] \
        c_ml_ff    [expr {1e15 * [dict get $charge c_ml]}] \
        c_dum_ff   [expr {1e15 * [dict get $charge c_dum]}] \
        r_leg_kohm [expr {1e-3 * [dict get $dc r_leg]}] \
        v_sw_mv    [expr {1e3 * $v_sw}] \
        vdd_mv     [expr {1e3 * $vdd}] \
        t_en_ps    [expr {1e12 * [dict get $timing t_en]}] \
        t_out_ps   [expr {1e12 * [dict get $timing t_out]}] \
        t_trig_ps  [expr {1e12 * [dict get $timing t_trig]}] \
        tau_t_ps   [expr {1e12 * [dict get $timing tau_t]}] \
        t_dum_ps   [expr {1e12 * [dict get $timing t_dum]}] \
        t_off_ps   [expr {1e12 * [dict get $timing t_off]}]]
    set model [icarus $parameters]

    # transistor search
    set search [measure_search [spice search [list @STOP@ 5e-9] {}] $vdd $v_sw]

    set model_time [dict get $model model_search_time_ns]
    set sense_time [expr {1e9 * [dict get $search search_time]}]
    set search_error [error_pct "search time" $model_time $sense_time]

    # second output against the transistors
    set mloff_error [error_pct "MLOFF time" [dict get $model model_mloff_ns] \
        [expr {1e9 * [dict get $search mloff_time]}]]
    set trig_error [error_pct "TRIG at MLOFF, k = 0" [dict get $model model_trig_k0_mv] \
        [expr {1e3 * [dict get $search trig_k0]}]]
    set headroom_error [error_pct "V_SW - V_MISS,1" [dict get $model model_headroom_k1_mv] \
        [expr {1e3 * [dict get $search headroom_k1]}]]

    set lines {}
    lappend lines [list search_time_error_pct $search_error %.2f]
    lappend lines [list model_mloff_error_pct $mloff_error %.2f]
    lappend lines [list model_trig_k0_error_pct $trig_error %.2f]
    lappend lines [list model_headroom_k1_error_pct $headroom_error %.2f]
    lappend lines [list model_search_time_ns $model_time %.4f]
    lappend lines [list sense_search_time_ns $sense_time %.4f]
    lappend lines [list model_mloff_ns [dict get $model model_mloff_ns] %.4f]
    lappend lines [list sense_mloff_ns [expr {1e9 * [dict get $search mloff_time]}] %.4f]
    dict for {name value} $parameters {
        if {$name ne "vdd_mv"} {
            lappend lines [list $name $value %.4g]
        }
    }
    lappend lines [list ramp_slope_mv_per_ns [expr {1e-6 * $slope_w}] %.1f]
    lappend lines [list ramp_slope_dummy_mv_per_ns [expr {1e-6 * $slope_d}] %.1f]
    foreach k $words {
        if {$k > 0} {
            lappend lines [list model_headroom_k${k}_mv [dict get $model model_headroom_k${k}_mv] %.1f]
            lappend lines [list sense_headroom_k${k}_mv [expr {1e3 * [dict get $search headroom_k$k]}] %.1f]
        }
        lappend lines [list model_trig_k${k}_mv [dict get $model model_trig_k${k}_mv] %.1f]
        lappend lines [list sense_trig_k${k}_mv [expr {1e3 * [dict get $search trig_k$k]}] %.1f]
    }
    foreach line $lines {
        lassign $line name value form
        puts [format "%s = $form" $name $value]
    }
}

proc model::main {arguments} {
    if {[llength $arguments] != 0} {
        puts stderr "usage: tclsh tools/model.tcl"
        return 2
    }
    if {[catch {run} message]} {
        puts stderr "model: $message"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [model::main $::argv]
}
