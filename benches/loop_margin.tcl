#!/usr/bin/env tclsh
# ============================================================================
# loop_margin.tcl  Phase and gain margins from double-injection loop data
# ============================================================================
#
# Reads loop_LOOP.txt for each loop named on the command line, as the
# stability decks write it with wrdata: a header "frequency tv tv ti ti" and
# one line a frequency with the real and imaginary parts of the voltage and
# current return ratios. Middlebrook's double injection gives the return
# ratio T = (tv ti - 1) / (tv + ti + 2), which is near 0 deg at low frequency
# in a healthy loop.
#
# The phase is unwrapped from the lowest frequency and never folded back, so
# a crossing at -250 deg reads a margin of -70 deg. Only phase lead is
# folded: a crossing above 0 deg is measured as its angle to +180 deg. A loop
# whose phase passes an odd multiple of 180 deg with 0 dB or more of gain
# encircles -1, so its margin is at most 0.

namespace eval loop_margin {
    variable header          {frequency tv tv ti ti}
    variable least_points    10
    variable least_gain_db   20.0
    variable widest_phase    90.0
    variable pi              3.14159265358979323846
}

# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------
proc loop_margin::parse {text} {
    variable header
    variable least_points
    set rows {}
    set seen_header 0
    set previous 0.0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {!$seen_header} {
            if {[catch {join $line} words] || $words ne [join $header]} {
                error "expected the header '[join $header]', found: $line"
            }
            set seen_header 1
            continue
        }
        if {[catch {llength $line} count] || $count != 5} {
            error "unparsed line: $line"
        }
        # Tcl reads nan and inf as doubles, which ngspice writes after a
        # division by zero, so only finite numbers pass.
        foreach value $line {
            if {![string is double -strict $value]
                || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
                error "unparsed line: $line"
            }
        }
        set frequency [lindex $line 0]
        if {$frequency <= $previous} {
            error "frequency does not rise at: $line"
        }
        set previous $frequency
        lappend rows $line
    }
    if {!$seen_header} {
        error "no data"
    }
    if {[llength $rows] < $least_points} {
        error "[llength $rows] frequencies, fewer than $least_points"
    }
    return $rows
}

proc loop_margin::read_loop {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {parse $text} message]} {
        error "[file tail $path]: $message"
    }
    return $message
}

# ----------------------------------------------------------------------------
# Return ratio
# ----------------------------------------------------------------------------
# (tv ti - 1) / (tv + ti + 2) in complex arithmetic, as {real imaginary}
proc loop_margin::return_ratio {tv_re tv_im ti_re ti_im} {
    set num_re [expr {$tv_re * $ti_re - $tv_im * $ti_im - 1.0}]
    set num_im [expr {$tv_re * $ti_im + $tv_im * $ti_re}]
    set den_re [expr {$tv_re + $ti_re + 2.0}]
    set den_im [expr {$tv_im + $ti_im}]
    set den    [expr {$den_re * $den_re + $den_im * $den_im}]
    if {$den == 0.0} {
        error "tv + ti + 2 is zero"
    }
    return [list [expr {($num_re * $den_re + $num_im * $den_im) / $den}] \
                 [expr {($num_im * $den_re - $num_re * $den_im) / $den}]]
}

# Rows of {frequency gain_db phase_deg}, the phase unwrapped from the first row
proc loop_margin::response {rows} {
    variable pi
    set result {}
    set unwrapped {}
    foreach row $rows {
        lassign $row frequency tv_re tv_im ti_re ti_im
        lassign [return_ratio $tv_re $tv_im $ti_re $ti_im] re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0} {
            error "zero return ratio at $frequency Hz"
        }
        set gain  [expr {20.0 * log10($magnitude)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$unwrapped ne ""} {
            set step [expr {$phase - $wrapped}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            set unwrapped [expr {$unwrapped + $step}]
        } else {
            set unwrapped $phase
        }
        set wrapped $phase
        lappend result [list $frequency $gain $unwrapped]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
# Angle of a 0 dB crossing to -1: 180 plus the phase, or 180 less a lead
proc loop_margin::crossing_margin {phase} {
    if {$phase > 0} {
        return [expr {180.0 - $phase}]
    }
    return [expr {180.0 + $phase}]
}

# Dict of pm_deg, ugf_hz, gain_margin_db, phase_deg (at the least margin)
# and bounded (1 when no phase crossing lies in the sweep)
proc loop_margin::margins {response} {
    variable least_gain_db
    variable widest_phase

    lassign [lindex $response 0] first_frequency first_gain first_phase
    if {abs($first_phase) > $widest_phase} {
        error [format "positive feedback at low frequency (%.1f deg at %g Hz)" \
                   $first_phase $first_frequency]
    }
    if {$first_gain < $least_gain_db} {
        error [format "%.1f dB of loop gain at %g Hz, less than %.0f dB" \
                   $first_gain $first_frequency $least_gain_db]
    }

    set pm {}
    set gm {}
    set last [expr {[llength $response] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        lassign [lindex $response $k] f0 g0 p0
        lassign [lindex $response [expr {$k + 1}]] f1 g1 p1

        # 0 dB crossings
        if {($g0 >= 0) != ($g1 >= 0)} {
            set share [expr {$g0 / ($g0 - $g1)}]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            set margin [crossing_margin $phase]
            if {$pm eq "" || $margin < $pm} {
                set pm $margin
                set ugf [expr {$f0 * pow($f1 / $f0, $share)}]
                set crossing_phase $phase
            }
        }

        # crossings of an odd multiple of 180 deg
        set turn0 [expr {floor(($p0 + 180.0) / 360.0)}]
        set turn1 [expr {floor(($p1 + 180.0) / 360.0)}]
        if {$turn0 != $turn1} {
            set bound [expr {360.0 * max($turn0, $turn1) - 180.0}]
            set share [expr {($p0 - $bound) / ($p0 - $p1)}]
            set margin [expr {-($g0 + $share * ($g1 - $g0))}]
            if {$gm eq "" || $margin < $gm} {
                set gm $margin
            }
        }
    }

    if {$pm eq ""} {
        error "never crosses 0 dB"
    }
    set bounded 0
    if {$gm eq ""} {
        set gm [expr {-[lindex $response end 1]}]
        set bounded 1
    }
    if {$gm <= 0 && $pm > 0} {
        set pm 0.0
    }
    return [dict create pm_deg $pm ugf_hz $ugf gain_margin_db $gm \
                phase_deg $crossing_phase bounded $bounded]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
# Every loop is measured before anything is printed, so a failed loop leaves
# no figure behind.
proc loop_margin::report {folder loops} {
    if {[llength $loops] == 0} {
        error "no loop named"
    }
    set results {}
    foreach loop $loops {
        set path [file join $folder loop_$loop.txt]
        set rows [read_loop $path]
        set curve [response $rows]
        if {[catch {margins $curve} result]} {
            error "$loop: $result"
        }

        # loop gain and phase kept for the datasheet plot
        set table [open [file join $folder response_$loop.txt] w]
        puts $table "frequency_hz gain_db phase_deg"
        foreach point $curve {
            puts $table [format "%.6g %.4f %.3f" {*}$point]
        }
        close $table
        lappend results $loop $result
    }

    set pm_least {}
    set gm_least {}
    foreach {loop result} $results {
        dict with result {
            puts [format "pm_%s_deg = %.2f" $loop $pm_deg]
            puts [format "ugf_%s_mhz = %.3f" $loop [expr {$ugf_hz / 1e6}]]
            puts [format "gain_margin_%s_db = %.2f" $loop $gain_margin_db]
            if {$bounded} {
                puts stderr "loop_margin: the phase of $loop passes no odd\
                             multiple of 180 deg, so its gain margin is a lower bound"
            }
            if {$pm_deg <= 0} {
                puts stderr [format "loop_margin: %s is unstable (%.1f deg at\
                             the crossing, gain margin %.1f dB)" \
                             $loop $phase_deg $gain_margin_db]
            }
            if {$pm_least eq "" || $pm_deg < $pm_least} {
                set pm_least $pm_deg
            }
            if {$gm_least eq "" || $gain_margin_db < $gm_least} {
                set gm_least $gain_margin_db
            }
        }
    }
    puts [format "pm_deg = %.2f" $pm_least]
    puts [format "gain_margin_db = %.2f" $gm_least]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set loops $argv
    if {[lindex $loops 0] eq "-dir"} {
        set folder [lindex $loops 1]
        set loops [lrange $loops 2 end]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder ""
    }
    if {$folder eq "" || [llength $loops] == 0} {
        puts stderr "usage: loop_margin.tcl ?-dir folder? loop ?loop ...?"
        exit 2
    }
    if {[catch {loop_margin::report $folder $loops} message]} {
        puts stderr "loop_margin: $message"
        exit 1
    }
}
