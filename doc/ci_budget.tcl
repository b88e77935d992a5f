#!/usr/bin/env tclsh
# ============================================================================
# ci_budget.tcl  Core-seconds of the runs in sign-off folders
# ============================================================================
#
# Usage: tclsh doc/ci_budget.tcl build/signoff/channel [build/signoff/...]
#
# Every deck or command that signoff starts has its own folder, which holds
# the command line (run.log.cmd or command.log.cmd, written at the start)
# and the log (run.log or command.log, written to the end). Each run uses
# one thread, so its wall time is its core-seconds. The post script of a run, where there is one, is counted
# until post.log was last written. Runs are grouped by the folder under the
# configuration's spec/ or faults/ folder, and printed as a Markdown table
# against the 14,400 core-seconds of 8 cores for 30 minutes. The
# configurations run concurrently after the build, so the wall-time
# critical path is the build and then the longest configuration.

namespace eval budget {
    variable cores   8
    variable seconds 1800
}

# Every run folder below a root, with its start and end in seconds
proc budget::folders {root} {
    if {![file isdirectory $root]} {
        error "no sign-off folder $root"
    }
    set result {}
    set pending [list $root]
    while {[llength $pending] > 0} {
        set folder [lindex $pending 0]
        set pending [lrange $pending 1 end]
        foreach child [lsort [glob -nocomplain -types d -directory $folder *]] {
            lappend pending $child
        }
        set kind ""
        foreach name {run command} {
            if {[file exists [file join $folder $name.log.cmd]]} {
                set kind $name
            }
        }
        if {$kind eq ""} {
            continue
        }
        set command [file join $folder $kind.log.cmd]
        set log [file join $folder $kind.log]
        if {![file exists $log]} {
            error "run $folder has no $kind.log"
        }
        set end [file mtime $log]
        set post [file join $folder post.log]
        if {[file exists $post]} {
            set end [expr {max($end, [file mtime $post])}]
        }
        set start [file mtime $command]
        if {$end < $start} {
            error "run $folder ends before it starts"
        }
        lappend result [list $folder $start $end]
    }
    return $result
}

# Every run folder below a root, with its group and its duration
proc budget::runs {root} {
    set result {}
    foreach entry [folders $root] {
        lassign $entry folder start end
        lappend result [list [group $root $folder] [expr {$end - $start}]]
    }
    return $result
}

# First start and last end of the runs below a root
proc budget::span {root} {
    set entries [folders $root]
    if {[llength $entries] == 0} {
        error "no run folder under $root"
    }
    set first [lindex $entries 0 1]
    set last  [lindex $entries 0 2]
    foreach entry $entries {
        lassign $entry folder start end
        set first [expr {min($first, $start)}]
        set last  [expr {max($last, $end)}]
    }
    return [list $first $last]
}

# Wall time of the build and of each configuration, which run concurrently
# after it, and the critical path: the build, then the longest of them
proc budget::critical {build_start build_end roots} {
    variable seconds
    foreach value [list $build_start $build_end] {
        if {![string is integer -strict $value]} {
            error "build time is not a whole number of seconds: $value"
        }
    }
    if {$build_end < $build_start} {
        error "the build ends before it starts"
    }
    set build [expr {$build_end - $build_start}]
    set lines [list "| Step | Wall seconds |" "|------|--------------|" "| build and unit tests | $build |"]
    set longest 0
    foreach root $roots {
        lassign [span $root] first last
        set wall [expr {$last - $first}]
        set longest [expr {max($longest, $wall)}]
        lappend lines "| [file tail $root] | $wall |"
    }
    lappend lines "| critical path, build then the longest configuration | [expr {$build + $longest}] of $seconds |"
    return [join $lines \n]
}

# The configuration's name and the bench or fault folder of a run
proc budget::group {root folder} {
    set parts [file split [string range $folder [string length $root] end]]
    set parts [lsearch -all -inline -not -exact $parts /]
    set index [lsearch -exact $parts faults]
    if {$index < 0} {
        set index [lsearch -exact $parts spec]
    }
    if {$index < 0 || $index + 1 >= [llength $parts]} {
        return "[file tail $root] other"
    }
    return "[file tail $root] [lindex $parts $index] [lindex $parts [expr {$index + 1}]]"
}

proc budget::table {roots} {
    variable cores
    variable seconds
    set totals [dict create]
    set counts [dict create]
    foreach root $roots {
        foreach run [runs $root] {
            lassign $run group duration
            dict incr totals $group $duration
            dict incr counts $group
        }
    }
    if {[dict size $totals] == 0} {
        error "no run folder under [join $roots {, }]"
    }
    set lines [list "| Runs | Count | Core-seconds |" "|------|-------|--------------|"]
    set sum 0
    foreach group [lsort [dict keys $totals]] {
        lappend lines "| $group | [dict get $counts $group] | [dict get $totals $group] |"
        incr sum [dict get $totals $group]
    }
    set budget [expr {$cores * $seconds}]
    lappend lines "| all runs above | | $sum of $budget |"
    return [join $lines \n]
}

proc budget::read_seconds {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

# With -build START_FILE END_FILE, the critical path follows the table.
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set build {}
    if {[lindex $argv 0] eq "-build"} {
        set build [lrange $argv 1 2]
        set argv [lrange $argv 3 end]
    }
    if {[llength $argv] == 0 || ([llength $build] > 0 && [llength $build] != 2)} {
        puts stderr "usage: ci_budget.tcl ?-build START_FILE END_FILE? SIGNOFF_FOLDER ..."
        exit 1
    }
    if {[catch {
        puts [budget::table $argv]
        if {[llength $build] == 2} {
            puts ""
            puts [budget::critical [budget::read_seconds [lindex $build 0]] \
                      [budget::read_seconds [lindex $build 1]] $argv]
        }
    } message]} {
        puts stderr "ci_budget: $message"
        exit 1
    }
}
