#!/usr/bin/env tclsh
# ============================================================================
# strap_drop.tcl  Reference drop along a row of drawn columns
# ============================================================================
#
# Usage: tclsh doc/strap_drop.tcl STRAPS RUNLOG TECHFILE POWERLOG
#
# STRAPS is the strap listing that layout/column.tcl writes beside the
# column's GDS, RUNLOG a channel run's log with its q_<net>_fc_row<N>
# lines, TECHFILE the kit's Magic technology file, whose typical metal
# sheet resistances are read, and POWERLOG the power command's log, whose
# analog power at 1.80 V gives the current of VDDA and VSSA. Every strap of a net runs the whole row, so a
# column adds the straps' resistances in parallel. A row of N columns fed
# at both ends with the same current i from each column sags by
# i r N^2 / 8 in the middle.

source [file join [file dirname [info script]] .. benches deck.tcl]

namespace eval strap {
    variable clock_hz    10e6
    variable span_v      1.0     ;# VREFH - VREFL
    variable full_codes  956     ;# codes of the 0.70 V pixel swing
    variable limit_lsb   0.5
    variable supply_v    1.80
    variable supply_sag  0.010   ;# sag of VDDA or VSSA that a tap spacing holds
}

# Typical sheet resistance of each metal in ohms per square, from the first
# "resist" block of the kit's Magic extraction rules (milliohms there)
proc strap::sheet_resistance {text} {
    set sheets [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*resist\s+\(allm(\d)\)/metal\d\s+(\d+)\s*$} $line -> metal milliohms]} {
            if {![dict exists $sheets m$metal]} {
                dict set sheets m$metal [expr {$milliohms / 1000.0}]
            }
        }
    }
    if {[dict size $sheets] == 0} {
        error "no metal sheet resistance in the technology file"
    }
    return $sheets
}

# Resistance a column of each net: its straps in parallel
proc strap::column_ohms {text sheets} {
    set conductance [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 5} {
            error "unreadable strap line: $line"
        }
        lassign $line net name layer length width
        if {![dict exists $sheets $layer]} {
            error "no sheet resistance for $layer"
        }
        if {![string is double -strict $length] || ![string is double -strict $width]
            || $length <= 0 || $width <= 0} {
            error "unreadable strap size: $line"
        }
        set ohms [expr {[dict get $sheets $layer] * $length / $width}]
        if {![dict exists $conductance $net]} {
            dict set conductance $net 0.0
        }
        dict set conductance $net [expr {[dict get $conductance $net] + 1.0 / $ohms}]
    }
    set result [dict create]
    dict for {net siemens} $conductance {
        dict set result $net [expr {1.0 / $siemens}]
    }
    return $result
}

# Largest charge a cycle that each reference delivers over the rows, in fC
proc strap::charges {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^q_(\w+?)_fc_row(\d+) = (\S+)$} [string trim $line] -> net row value]} {
            if {![string is double -strict $value]} {
                error "charge of $net in row $row is not a number: $value"
            }
            set net [string toupper $net]
            if {![dict exists $result $net] || abs($value) > abs([dict get $result $net])} {
                dict set result $net $value
            }
        }
    }
    foreach net {VREFH VREFL VCMI VCMO} {
        if {![dict exists $result $net]} {
            error "no charge of $net in the run log"
        }
    }
    return $result
}

# Sag in the middle of a row of count columns fed at both ends
proc strap::sag {amps ohms count} {
    expr {abs($amps) * $ohms * $count * $count / 8.0}
}

# Gain error at full scale, in LSB, from the sag of both DAC references
proc strap::gain_lsb {sag_high sag_low} {
    variable span_v
    variable full_codes
    expr {$full_codes * ($sag_high + $sag_low) / $span_v}
}

# Largest tap spacing, in columns, that keeps the gain error within limit
proc strap::tap_spacing {amps_high ohms_high amps_low ohms_low} {
    variable span_v
    variable full_codes
    variable limit_lsb
    set per_square [expr {abs($amps_high) * $ohms_high + abs($amps_low) * $ohms_low}]
    if {$per_square <= 0} {
        error "no reference current"
    }
    expr {int(floor(sqrt(8.0 * $limit_lsb * $span_v / ($full_codes * $per_square))))}
}

# Analog supply current a column from the power command's log, in A
proc strap::supply_current {text} {
    variable supply_v
    if {![regexp -line {^analog_uw = (\S+)$} $text -> microwatts]
        || ![string is double -strict $microwatts] || $microwatts <= 0} {
        error "no analog power in the power log"
    }
    expr {$microwatts * 1e-6 / $supply_v}
}

# Largest spacing, in columns, at which a line with this current and
# resistance a column sags by at most limit volts
proc strap::spacing_for {amps ohms limit} {
    if {abs($amps) * $ohms <= 0} {
        error "no current or no resistance"
    }
    expr {int(floor(sqrt(8.0 * $limit / (abs($amps) * $ohms))))}
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
proc strap::main {straps_path log_path tech_path power_path} {
    variable clock_hz
    variable supply_sag
    set sheets [sheet_resistance [deck::read_text $tech_path]]
    set ohms [column_ohms [deck::read_text $straps_path] $sheets]
    set charges [charges [deck::read_text $log_path]]

    puts "| Line  | Straps a column (mOhm) | Charge a cycle (fC) | Current a column (uA) | Sag, 1,000 columns (mV) | Sag, 2,000 columns (mV) |"
    puts "|-------|------------------------|---------------------|-----------------------|-------------------------|-------------------------|"
    foreach net {VREFH VREFL VCMI VCMO} {
        if {![dict exists $ohms $net]} {
            error "no strap of $net"
        }
        set amps [expr {[dict get $charges $net] * 1e-15 * $clock_hz}]
        set r [dict get $ohms $net]
        foreach count {1000 2000} {
            set sag($net,$count) [sag $amps $r $count]
        }
        set current($net) $amps
        puts [format "| %-5s | %22.1f | %19.1f | %21.2f | %23.2f | %23.2f |" $net [expr {1e3 * $r}] \
                  [dict get $charges $net] [expr {1e6 * $amps}] \
                  [expr {1e3 * $sag($net,1000)}] [expr {1e3 * $sag($net,2000)}]]
    }
    foreach count {1000 2000} {
        puts [format "gain_error_lsb_%d = %.2f" $count [gain_lsb $sag(VREFH,$count) $sag(VREFL,$count)]]
    }
    puts [format "tap_spacing_columns = %d" [tap_spacing $current(VREFH) [dict get $ohms VREFH] \
                                                     $current(VREFL) [dict get $ohms VREFL]]]

    set supply [supply_current [deck::read_text $power_path]]
    foreach net {VDDA VSSA} {
        if {![dict exists $ohms $net]} {
            error "no strap of $net"
        }
        set r [dict get $ohms $net]
        puts [format "%s: %.1f mOhm a column, %.1f uA a column, sags %.1f mV over 1,000 columns and %.1f mV over 2,000; taps every %d columns hold %d mV" \
                  $net [expr {1e3 * $r}] [expr {1e6 * $supply}] [expr {1e3 * [sag $supply $r 1000]}] \
                  [expr {1e3 * [sag $supply $r 2000]}] [spacing_for $supply $r $supply_sag] \
                  [expr {round(1e3 * $supply_sag)}]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh doc/strap_drop.tcl STRAPS RUNLOG TECHFILE POWERLOG"
        exit 2
    }
    if {[catch {strap::main {*}$argv} message]} {
        puts stderr "strap_drop: $message"
        exit 1
    }
}
