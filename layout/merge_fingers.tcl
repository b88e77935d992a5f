#!/usr/bin/env tclsh
# ============================================================================
# merge_fingers.tcl  Parallel MOSFET fingers of an extracted cell merged
# ============================================================================
#
# Usage: tclsh layout/merge_fingers.tcl EXTRACTED.spice MERGED.spice
#
# Magic's extraction gives every finger its own MOSFET, and device
# evaluation is most of a channel run. Fingers with the same model, length,
# gate, body and pair of diffusion nets become one device with the summed
# width, finger count and junction areas, which is how the schematic
# describes them. Every other line, the parasitic capacitors and the shorted
# dummies included, is copied unchanged.

namespace eval merge {
    variable mos_models {
        sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt
        sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt
        sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5
    }
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Continuation lines are joined to the line they continue.
proc merge::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {[llength $lines] == 0} {
                error "continuation before any line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# A MOSFET line as a dict, or an empty string for any other line
proc merge::mosfet {line} {
    variable mos_models
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]] || [llength $words] < 6} {
        return ""
    }
    set model [lindex $words 5]
    if {$model ni $mos_models} {
        return ""
    }
    set device [dict create name [lindex $words 0] drain [lindex $words 1] \
                    gate [lindex $words 2] source [lindex $words 3] body [lindex $words 4] \
                    model $model nf 1]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
            error "unreadable parameter '$word' of [lindex $words 0]"
        }
        set key [string tolower $key]
        if {$key ni {w l nf ad as pd ps}} {
            error "parameter '$key' of [lindex $words 0] is not merged"
        }
        if {![string is double -strict $value] || $value < 0} {
            error "parameter $key of [lindex $words 0] is not a number: '$value'"
        }
        dict set device $key $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $device $key]} {
            error "[lindex $words 0] has no $key"
        }
    }
    return $device
}

# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

# Dummies with drain, gate and source on one rail stay single fingers as
# drawn. Merged, they would take a model bin that no schematic device uses.
proc merge::shorted {device} {
    expr {[dict get $device drain] eq [dict get $device gate]
          && [dict get $device gate] eq [dict get $device source]}
}

proc merge::key {device} {
    set ends [lsort [list [dict get $device drain] [dict get $device source]]]
    list [dict get $device model] [dict get $device l] [dict get $device gate] \
        [dict get $device body] {*}$ends
}

# The first finger sets the orientation, and a finger whose drain is the
# first one's source brings its areas to the other side.
proc merge::add {merged device} {
    if {[dict get $device drain] eq [dict get $merged drain]} {
        set sides {ad ad as as pd pd ps ps}
    } else {
        set sides {ad as as ad pd ps ps pd}
    }
    foreach {into from} $sides {
        dict set merged $into [expr {[dict get $merged $into] + [dict get $device $from]}]
    }
    foreach key {w nf} {
        dict set merged $key [expr {[dict get $merged $key] + [dict get $device $key]}]
    }
    return $merged
}

proc merge::format_device {device} {
    set line "[dict get $device name] [dict get $device drain] [dict get $device gate]"
    append line " [dict get $device source] [dict get $device body] [dict get $device model]"
    foreach key {ad pd as ps w l} {
        append line " $key=[format %.6g [dict get $device $key]]"
    }
    append line " nf=[format %.0f [dict get $device nf]]"
    return $line
}

# Merged devices take the place of their first finger, so the netlist keeps
# its order.
proc merge::netlist {text} {
    set lines [logical_lines $text]
    set order {}
    set groups [dict create]
    set output {}
    set subcircuits 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            incr subcircuits
        }
        set device [mosfet $line]
        if {$device eq "" || [shorted $device]} {
            lappend output [list line $line]
            continue
        }
        set key [key $device]
        if {[dict exists $groups $key]} {
            dict set groups $key [add [dict get $groups $key] $device]
        } else {
            dict set groups $key $device
            lappend output [list device $key]
        }
    }
    if {$subcircuits != 1} {
        error "expected one subcircuit, found $subcircuits"
    }
    set result {}
    foreach item $output {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend result $value
        } else {
            lappend result [format_device [dict get $groups $value]]
        }
    }
    return [join $result \n]
}

proc merge::count {text} {
    set count 0
    foreach line [logical_lines $text] {
        if {[mosfet $line] ne ""} {
            incr count
        }
    }
    return $count
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc merge::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: merge_fingers.tcl EXTRACTED.spice MERGED.spice"
    }
    lassign $arguments source target
    set channel [open $source]
    set text [read $channel]
    close $channel
    set merged [netlist $text]
    set channel [open $target w]
    puts $channel $merged
    close $channel
    puts "[file tail $source]: [count $text] MOSFETs merged into [count $merged]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {merge::main $argv} message]} {
        puts stderr "merge_fingers: $message"
        exit 1
    }
}
