# ============================================================================
# model.test  Fit, INL, agreement and parsing of the model command
# ============================================================================

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches model.tcl]

proc read_case {name} {
    global root
    return [deck::read_text [file join $root tests cases $name]]
}

# Columns of a case file, comment lines skipped
proc case_columns {name} {
    set xs {}
    set ys {}
    foreach line [split [read_case $name] \n] {
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        lassign $line x y
        lappend xs $x
        lappend ys $y
    }
    return [list $xs $ys]
}

# Figures of working blocks, as the benches print them
proc good_figures {} {
    return [dict create \
        coefficients [dict create a1 0.198 a1_dac 0.199 a2 0.498 cd2_ratio 0.1247 \
                          offset1_v -0.0031 offset2_v -0.0030 reset1_v -0.0025 reset2_v -0.0012] \
        ota_gain     [dict create gain_loop_ota1_db 67.2 gain_loop_ota2_db 67.1] \
        ota_swing    [dict create swing_high_ota1_v 1.69 swing_low_ota1_v 0.11 \
                          swing_high_ota2_v 1.69 swing_low_ota2_v 0.11] \
        comparator   [dict create trip_mv -8.2 decision_ns 1.4] \
        row          [dict create row_vrefh_v 1.2499 row_vrefl_v 0.2501 row_vcmo_v 0.85]]
}

# ----------------------------------------------------------------------------
# Fit and INL
# ----------------------------------------------------------------------------

test fit-line {a straight line is found exactly} -body {
    lassign [model::fit {0 1 2 3} {3 5 7 9}] intercept slope
    format "%.6f %.6f" $intercept $slope
} -result {3.000000 2.000000}

test inl-known {the bent case reads 0.16 LSB, not twice or half that} -body {
    lassign [case_columns model_inl_known.txt] xs ys
    format %.4f [model::inl $xs $ys]
} -result {0.1600}

test inl-sign {the bend mirrored reads the same} -body {
    lassign [case_columns model_inl_known.txt] xs ys
    set mirrored {}
    foreach x $xs y $ys {
        lappend mirrored [expr {2 * $x - $y}]
    }
    format %.4f [model::inl $xs $mirrored]
} -result {0.1600}

test inl-worst {the worst point is taken wherever it lies} -body {
    list [format %.3f [model::inl {0 1 2 3 4 5} {0 1 2 3 4 5.6}]] \
         [format %.3f [model::inl {0 1 2 3 4 5} {0.6 1 2 3 4 5}]]
} -result {0.286 0.286}

test fit-short {one point gives no line} -body {
    model::fit {1} {2}
} -returnCodes error -match glob -result {a line needs two or more points*}

test fit-uneven {lists of unequal length fail} -body {
    model::fit {1 2 3} {2 4}
} -returnCodes error -match glob -result {a line needs two or more points*}

test sweep {512 inputs from 0 to 0.70 V below a 1.10 V reset} -body {
    set rows [model::sweep_rows 512 0.70 1.10]
    list [llength $rows] [format "%.6f %.6f %.6f" {*}[lindex $rows 0] [lindex $rows end 1]]
} -result {512 {1.100000 1.100000 0.400000}}

# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

test agreement-order {the difference is the same in both orders} -body {
    list [model::agreement 32768 32640] [model::agreement 32640 32768]
} -result {2.0 2.0}

test agreement-scale {A3 is read in LSB, 64 counts each} -body {
    model::agreement 32617 32681
} -result {1.0}

test agreement-garbled {an unreadable A3 fails} -body {
    model::agreement 32617 3.2.1
} -returnCodes error -result {A3 is not a number: 3.2.1}

# ----------------------------------------------------------------------------
# Rows of the model run
# ----------------------------------------------------------------------------

test rows-good {every row is read in order, negative A3 too} -body {
    model::row_results [read_case model_rows_good.txt] 3
} -result {0 30419 -64}

test rows-cut {a run that stops early fails} -body {
    model::row_results [read_case model_rows_cut.txt] 2
} -returnCodes error -match glob -result {expected 2 rows*}

test rows-garbled {the bench's own complaint fails the run} -body {
    model::row_results [read_case model_rows_garbled.txt] 3
} -returnCodes error -result {convert_tb: unreadable line after row 2}

test rows-count {a run of another length fails} -body {
    model::row_results [read_case model_rows_good.txt] 4
} -returnCodes error -match glob -result {expected 4 rows*}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

test parameters-trip {the trip point goes from mV to V} -body {
    format %.6f [dict get [model::parameters [good_figures]] trip]
} -result {-0.008200}

test parameters-names {figures land on their model parameters} -body {
    set parameters [model::parameters [good_figures]]
    list [dict get $parameters k2] [dict get $parameters e1] [dict get $parameters gain2_db]
} -result {0.1247 -0.0031 67.1}

test parameters-range {a ratio far off its design fails} -body {
    set figures [good_figures]
    dict set figures coefficients a2 0.998
    model::parameters $figures
} -returnCodes error -match glob -result {coefficients.a2 = 0.998 lies outside*}

test parameters-missing {a missing figure fails} -body {
    set figures [good_figures]
    dict unset figures ota_swing swing_low_ota2_v
    model::parameters $figures
} -returnCodes error -result {no swing_low_ota2_v from ota_swing}

test parameters-undecided {a comparator with no decision time fails} -body {
    set figures [good_figures]
    dict set figures comparator decision_ns 1e9
    model::parameters $figures
} -returnCodes error -match glob -result {comparator.decision_ns = 1e9*}

test plusargs {parameters become plusargs} -body {
    model::plusargs [dict create a1 0.2 trip -0.0082]
} -result {+a1=0.2 +trip=-0.0082}

# ----------------------------------------------------------------------------
# Decks and figures
# ----------------------------------------------------------------------------

test deck-assemble {title first, then models and cells, includes copied in} -body {
    set text [deck::assemble tests/cases/deck_top.sp $root h.spice n.spice {spice/integrator1.spice}]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] \
         [regexp {rpart a b 1k} $text] \
         [regexp {spice/integrator1.spice comes from the netlist} $text] \
         [regexp {\$ROOT} $text] [regexp "sim_args=\\\[\"$root/build" $text]
} -result {{* Deck of the deck assembly test} {.include h.spice} {.include n.spice} 1 1 0 1}

test figures-garbled {a garbled figure fails} -body {
    deck::figures "a1 = 0.19.8" a1
} -returnCodes error -result {a1 is not a number: 0.19.8}

test figures-missing {a missing figure fails} -body {
    deck::figures "a2 = 0.5" {a1 a2}
} -returnCodes error -result {no a1 in the output}

cleanupTests
