#!/usr/bin/env tclsh
# ============================================================================
# model.tcl  Model parameters, agreement at mid-scale and INL
# ============================================================================
#
# The block benches run at the corner of the command, and their figures set
# the real-number model. One row at 0.375 V is converted on transistors and
# on the model, and the model converts 512 DC inputs for the INL, once with
# the corner's parameters and once as the ideal loop.

source [file join [file dirname [info script]] deck.tcl]

namespace eval model {
    variable lsb          [expr {0.75 / 1024}]
    variable inl_points   512
    variable inl_span     0.70
    variable reset_level  1.10

    # project deck, figures it must print
    variable benches {
        coefficients benches/coefficients.sp {a1 a1_dac a2 cd2_ratio offset1_v offset2_v reset1_v reset2_v}
        ota_gain     benches/ota_gain.sp     {gain_loop_ota1_db gain_loop_ota2_db}
        ota_swing    benches/ota_swing.sp    {swing_high_ota1_v swing_low_ota1_v swing_high_ota2_v swing_low_ota2_v}
        comparator   benches/comparator.sp   {trip_mv decision_ns}
        row          benches/model_row.sp    {row_a3 row_valid row_reset_v row_signal_v row_vrefh_v row_vrefl_v row_vcmo_v}
    }

    variable sources {
        rtl/column_ctrl.sv rtl/decimator.sv rtl/column_logic.sv
        model/channel_model.sv model/convert_tb.sv
    }
}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# Model parameters from the block figures. Each must lie in a range that a
# working block gives, or the bench that made it is taken as broken.
proc model::parameters {figures} {
    set map {
        a1       coefficients a1                 0.15   0.25
        a1_dac   coefficients a1_dac             0.15   0.25
        e1       coefficients offset1_v         -0.05   0.05
        r1       coefficients reset1_v          -0.05   0.05
        a2       coefficients a2                 0.40   0.60
        k2       coefficients cd2_ratio          0.05   0.20
        e2       coefficients offset2_v         -0.05   0.05
        r2       coefficients reset2_v          -0.05   0.05
        gain1_db ota_gain     gain_loop_ota1_db  30     120
        gain2_db ota_gain     gain_loop_ota2_db  30     120
        high1    ota_swing    swing_high_ota1_v  0.9    2.0
        low1     ota_swing    swing_low_ota1_v   0.0    0.8
        high2    ota_swing    swing_high_ota2_v  0.9    2.0
        low2     ota_swing    swing_low_ota2_v   0.0    0.8
        vrefh    row          row_vrefh_v        1.15   1.35
        vrefl    row          row_vrefl_v        0.15   0.35
        vcmo     row          row_vcmo_v         0.80   0.90
    }
    set parameters [dict create]
    foreach {name bench figure low high} $map {
        if {![dict exists $figures $bench $figure]} {
            error "no $figure from $bench"
        }
        set value [dict get $figures $bench $figure]
        if {$value < $low || $value > $high} {
            error "$bench.$figure = $value lies outside $low to $high"
        }
        dict set parameters $name $value
    }

    # The comparator bench prints its trip point in mV.
    set trip_mv [dict get $figures comparator trip_mv]
    if {abs($trip_mv) > 100} {
        error "comparator.trip_mv = $trip_mv lies outside -100 to 100"
    }
    set decision_ns [dict get $figures comparator decision_ns]
    if {$decision_ns <= 0 || $decision_ns > 100} {
        error "comparator.decision_ns = $decision_ns, so its trip search failed"
    }
    dict set parameters trip [expr {$trip_mv / 1000.0}]
    return $parameters
}

proc model::plusargs {parameters} {
    set arguments {}
    dict for {name value} $parameters {
        lappend arguments [format "+%s=%.9g" $name $value]
    }
    return $arguments
}

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

# The rows of the INL sweep, reset level first, reset minus signal spread
# evenly from 0 to the span
proc model::sweep_rows {points span reset_level} {
    set rows {}
    for {set i 0} {$i < $points} {incr i} {
        set input [expr {$span * $i / ($points - 1)}]
        lappend rows [list $reset_level [expr {$reset_level - $input}]]
    }
    return $rows
}

# A3 of every row from the output of convert_tb, which must hold exactly
# the expected number of rows, in order
proc model::row_results {text count} {
    set results {}
    set closing -1
    foreach line [split $text \n] {
        if {[regexp {^row (\d+) a3 (-?\d+) code (\d+)$} $line -> row a3 code]} {
            if {$row != [llength $results] + 1} {
                error "row $row out of order"
            }
            lappend results $a3
        } elseif {[regexp {^rows (\d+)$} $line -> closing]} {
        } elseif {[regexp {^convert_tb: } $line]} {
            error [string trim $line]
        }
    }
    if {$closing != $count || [llength $results] != $count} {
        error "expected $count rows, read [llength $results] (closing count $closing)"
    }
    return $results
}

# Least-squares line through the points, {intercept slope}
proc model::fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "a line needs two or more points of x and y alike ($n and [llength $ys])"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0.0} {
        error "every x is the same"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$my - $slope * $mx}] $slope]
}

# Largest distance of the codes from their best-fit line, in LSB
proc model::inl {inputs codes} {
    lassign [fit $inputs $codes] intercept slope
    set worst 0.0
    foreach x $inputs y $codes {
        set deviation [expr {abs($y - $intercept - $slope * $x)}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}

# Difference of the unrounded codes A3 / 64 of model and transistors
proc model::agreement {a3_model a3_transistor} {
    foreach value [list $a3_model $a3_transistor] {
        if {![string is double -strict $value]} {
            error "A3 is not a number: $value"
        }
    }
    return [expr {abs($a3_model - $a3_transistor) / 64.0}]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc model::write_rows {path rows} {
    set lines {}
    foreach row $rows {
        lappend lines [format "%.9f %.9f" {*}$row]
    }
    deck::write $path "[join $lines \n]\n"
}

proc model::convert {vvp folder name rows arguments} {
    set path [file join $folder $name.rows]
    write_rows $path $rows
    set log [file join $folder $name.log]
    set failed [catch {exec vvp -n $vvp +rows=$path {*}$arguments 2>@1} output]
    deck::write $log $output
    if {$failed} {
        error "the model run $name failed, see $log"
    }
    return [row_results $output [llength $rows]]
}

proc model::main {} {
    global env
    variable benches
    variable sources
    variable lsb
    variable inl_points
    variable inl_span
    variable reset_level

    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set root   [pwd]
    set folder $env(SIGNOFF_DIR)

    # block benches and the transistor row, one ngspice run after another
    set figures [dict create]
    foreach {bench path names} $benches {
        set text [deck::assemble $path $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
                      {spice/channel.spice spice/integrator1.spice spice/integrator2.spice}]
        set deck_path [file join $folder $bench.sp]
        deck::write $deck_path $text
        set output [deck::simulate $deck_path [file join $folder $bench.log]]
        dict set figures $bench [deck::figures $output $names]
    }
    if {[dict get $figures row row_valid] < 0.5} {
        error "the transistor row gave no VALID"
    }
    set parameters [parameters $figures]

    # model and logic
    set vvp [file join $folder model.vvp]
    set compile_log [file join $folder compile.log]
    if {[catch {exec iverilog -g2012 -Wall -o $vvp {*}$sources 2>@1} output]} {
        deck::write $compile_log $output
        error "the model does not compile, see $compile_log"
    }

    # agreement at mid-scale
    set row [list [dict get $figures row row_reset_v] [dict get $figures row row_signal_v]]
    set a3_model [lindex [convert $vvp $folder agreement [list $row] [plusargs $parameters]] 0]
    set a3_transistor [dict get $figures row row_a3]
    set agreement [agreement $a3_model $a3_transistor]

    # INL with the corner's parameters and of the ideal loop
    set rows   [sweep_rows $inl_points $inl_span $reset_level]
    set inputs {}
    foreach row $rows {
        lappend inputs [expr {[lindex $row 0] - [lindex $row 1]}]
    }
    set codes {}
    foreach a3 [convert $vvp $folder sweep $rows [plusargs $parameters]] {
        lappend codes [expr {$a3 / 64.0}]
    }
    set ideal {}
    foreach a3 [convert $vvp $folder ideal $rows {}] {
        lappend ideal [expr {$a3 / 64.0}]
    }
    lassign [fit $inputs $codes] intercept slope

    set table [list "input_v code fit_code"]
    foreach x $inputs y $codes {
        lappend table [format "%.6f %.4f %.4f" $x $y [expr {$intercept + $slope * $x}]]
    }
    deck::write [file join $folder transfer.txt] "[join $table \n]\n"

    dict for {name value} $parameters {
        puts [format "param_%s = %.6g" $name $value]
    }
    puts [format "transistor_code = %.3f" [expr {$a3_transistor / 64.0}]]
    puts [format "model_code = %.3f" [expr {$a3_model / 64.0}]]
    puts [format "agreement_lsb = %.3f" $agreement]
    puts [format "gain_error_pct = %.3f" [expr {100.0 * ($slope * $lsb - 1.0)}]]
    puts [format "inl_lsb = %.3f" [inl $inputs $codes]]
    puts [format "inl_ideal_lsb = %.3f" [inl $inputs $ideal]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
