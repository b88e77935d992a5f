# ============================================================================
# ci_budget.test  Core-seconds read from run folders
# ============================================================================

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root doc ci_budget.tcl]

# A run folder whose command starts at 1000 s and whose logs end later
proc make_run {folder run_end {post_end ""} {kind run}} {
    file mkdir $folder
    foreach name [list $kind.log.cmd $kind.log] {
        close [open [file join $folder $name] w]
    }
    file mtime [file join $folder $kind.log.cmd] 1000
    file mtime [file join $folder $kind.log] [expr {1000 + $run_end}]
    if {$post_end ne ""} {
        close [open [file join $folder post.log] w]
        file mtime [file join $folder post.log] [expr {1000 + $post_end}]
    }
}

set tree [makeDirectory tree]
set config [file join $tree channel]
make_run [file join $config spec channel tt] 800 805
make_run [file join $config spec channel ss] 700
make_run [file join $config spec ota_gain ss_3] 20
make_run [file join $config faults cd2_half_unit spec model ss] 250
make_run [file join $config spec flow tt] 180 "" command
file mkdir [file join $config netlists]

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
test grouped {deck and command runs add up by bench, post scripts included} -body {
    lsort [budget::runs $config]
} -result {{{channel faults cd2_half_unit} 250} {{channel spec channel} 700} {{channel spec channel} 805} {{channel spec flow} 180} {{channel spec ota_gain} 20}}

test table-total {the table sums every run against 14,400} -body {
    lindex [split [budget::table [list $config]] \n] end
} -result {| all runs above | | 1955 of 14400 |}

test table-row {a bench row counts its runs} -body {
    lindex [split [budget::table [list $config]] \n] 3
} -result {| channel spec channel | 2 | 1505 |}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
test missing-folder {a missing folder fails} -body {
    budget::table [list [file join $tree none]]
} -returnCodes error -match glob -result {no sign-off folder *}

test missing-log {a run without its log fails} -body {
    set folder [file join $tree broken spec channel tt]
    file mkdir $folder
    close [open [file join $folder run.log.cmd] w]
    budget::runs [file join $tree broken]
} -returnCodes error -match glob -result {run * has no run.log}

test backwards {a log older than its command fails} -body {
    set folder [file join $tree backwards spec channel tt]
    make_run $folder -5
    budget::runs [file join $tree backwards]
} -returnCodes error -match glob -result {run * ends before it starts}

test empty {a folder with no run fails} -body {
    set folder [file join $tree empty spec]
    file mkdir $folder
    budget::table [list [file join $tree empty]]
} -returnCodes error -match glob -result {no run folder under *}

# ----------------------------------------------------------------------------
# Critical path of concurrent configurations
# ----------------------------------------------------------------------------
set other [file join $tree column]
make_run [file join $other spec channel tt] 900
test span_known {a configuration spans its first start to its last end} -body {
    budget::span $config
} -result {1000 1805}

test critical_longest {the build, then the longest configuration, in both orders} -body {
    set forward  [lindex [split [budget::critical 400 700 [list $config $other]] \n] end]
    set backward [lindex [split [budget::critical 400 700 [list $other $config]] \n] end]
    list $forward $backward
} -result {{| critical path, build then the longest configuration | 1200 of 1800 |} {| critical path, build then the longest configuration | 1200 of 1800 |}}

test critical_garbled_build {a build time that is no number fails} -body {
    budget::critical 400 x7 [list $config]
} -returnCodes error -match glob -result {build time is not*}

test critical_reversed_build {a build that ends before it starts fails} -body {
    budget::critical 700 400 [list $config]
} -returnCodes error -match glob -result {the build ends before it starts}

cleanupTests
