# ============================================================================
# loop_margin.test  Known answers of the loop margin measurement
# ============================================================================

package require tcltest
namespace import tcltest::*

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root benches loop_margin.tcl]
source $script

# ----------------------------------------------------------------------------
# Analytic loops
# ----------------------------------------------------------------------------
# A loop is {gain poles zeros}, frequencies in Hz. A negative pole or zero
# lies in the right half plane.
proc factor {frequency corner} {
    return [list 1.0 [expr {$frequency / $corner}]]
}

proc multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc loop_value {loop frequency} {
    lassign $loop gain poles zeros
    set value [list $gain 0.0]
    foreach pole $poles {
        set value [divide $value [factor $frequency $pole]]
    }
    foreach zero $zeros {
        set value [multiply $value [factor $frequency $zero]]
    }
    return $value
}

# Continuous phase in degrees, summed pole by pole
proc loop_phase {loop frequency} {
    lassign $loop gain poles zeros
    set phase [expr {$gain < 0 ? 180.0 : 0.0}]
    foreach pole $poles {
        set phase [expr {$phase - atan($frequency / $pole) * 180.0 / acos(-1)}]
    }
    foreach zero $zeros {
        set phase [expr {$phase + atan($frequency / $zero) * 180.0 / acos(-1)}]
    }
    return $phase
}

proc loop_gain_db {loop frequency} {
    lassign [loop_value $loop $frequency] re im
    return [expr {20.0 * log10(hypot($re, $im))}]
}

# 0 dB crossing by bisection in log frequency, rising or falling
proc analytic_crossing {loop low high} {
    set above [expr {[loop_gain_db $loop $low] > 0}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {([loop_gain_db $loop $middle] > 0) == $above} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $middle
}

proc analytic_margin {loop low high} {
    set phase [loop_phase $loop [analytic_crossing $loop $low $high]]
    return [expr {$phase > 0 ? 180.0 - $phase : 180.0 + $phase}]
}

# Writes loop_NAME.txt as a deck would, with Zs / Zl = ratio at the break:
# G = T (1 + ratio), tv = G + ratio, ti = (1 + G) / ratio.
proc write_loop {folder name loop {ratio 1.0} {from 10.0} {decades 9}} {
    set lines [list "frequency tv tv ti ti"]
    for {set k 0} {$k <= 40 * $decades} {incr k} {
        set frequency [expr {$from * pow(10.0, $k / 40.0)}]
        set value [loop_value $loop $frequency]
        set driven [multiply $value [list [expr {1.0 + $ratio}] 0.0]]
        lassign $driven g_re g_im
        set tv [list [expr {$g_re + $ratio}] $g_im]
        set ti [list [expr {(1.0 + $g_re) / $ratio}] [expr {$g_im / $ratio}]]
        lappend lines [format "%.12e %.12e %.12e %.12e %.12e" $frequency \
                           {*}$tv {*}$ti]
    }
    set path [file join $folder loop_$name.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set cases [file join [temporaryDirectory] loop_cases]
file mkdir $cases

# Loops with their analytic figures
set sixty     {1e4 {1e3 20e6 200e6} {}}
set narrow    {1e4 {1e3 8e6 5e9} {}}
set lead      {1e4 {-1e3 -0.6e6} {}}
set dipping   {1e8 {1e3 1e3 1e3} {100e3 100e3}}
set inverted  {-1e4 {1e3 20e6 200e6} {}}
set weak      {5 {1e3 20e6} {}}
set twice     {1e3 {1e3 30e6 30e6 30e6} {3e6 3e6}}

# ----------------------------------------------------------------------------
# Known answers through ngspice
# ----------------------------------------------------------------------------
# known_loops.sp holds K = 2e4 and 4e5 behind a divider of 1/2, so the same
# loops are written here with half the gain.
set known_stable   {1e4 {1e3 20e6 200e6} {}}
set known_unstable {2e5 {1e3 1e6 1e6} {}}
set known_folder [file join [temporaryDirectory] known_loops]

proc known_run {} {
    global root known_folder
    file delete -force $known_folder
    file mkdir $known_folder
    set deck [file join $root tests cases known_loops.sp]
    set here [pwd]
    cd $known_folder
    set status [catch {exec ngspice -b $deck >& ngspice.log} message]
    cd $here
    if {$status} {
        error "ngspice failed: $message"
    }
    return [exec tclsh $::script -dir $known_folder stable unstable 2>@1]
}

test known-stable {an ideal loop of +63 deg reads within 1 deg} -body {
    set measured [figures [known_run]]
    set expected [analytic_margin $known_stable 1e3 1e10]
    set frequency [expr {[analytic_crossing $known_stable 1e3 1e10] / 1e6}]
    list [within [dict get $measured pm_stable_deg] $expected 1.0] \
         [within [dict get $measured ugf_stable_mhz] $frequency [expr {0.01 * $frequency}]] \
         [format %.0f $expected]
} -result {1 1 63}

test known-unstable {a crossing at -250 deg reads -70 deg and fails} -body {
    set output [known_run]
    set measured [figures $output]
    set expected [analytic_margin $known_unstable 1e3 1e10]
    list [within [dict get $measured pm_unstable_deg] $expected 1.0] \
         [format %.0f $expected] [expr {[dict get $measured pm_deg] < 0}] \
         [regexp {unstable is unstable} $output]
} -result {1 -70 1 1}

# ----------------------------------------------------------------------------
# Tight answers, factor of two and sign
# ----------------------------------------------------------------------------
test return-ratio {tv = ti = 4 is G = 3 behind a 1:1 divider, T = 1.5} -body {
    loop_margin::return_ratio 4.0 0.0 4.0 0.0
} -result {1.5 0.0}

test tight-sixty {margin within 0.1 deg and crossing within 0.5 %} -body {
    write_loop $cases sixty $sixty
    set measured [figures [exec tclsh $script -dir $cases sixty]]
    set frequency [expr {[analytic_crossing $sixty 1e3 1e10] / 1e6}]
    list [within [dict get $measured pm_sixty_deg] [analytic_margin $sixty 1e3 1e10] 0.1] \
         [within [dict get $measured ugf_sixty_mhz] $frequency [expr {0.005 * $frequency}]]
} -result {1 1}

test split-independent {a loop reads the same with Zs = Zl and with Zs << Zl} -body {
    write_loop $cases divided $sixty 1.0
    write_loop $cases undivided $sixty 1e-6
    set divided   [figures [exec tclsh $script -dir $cases divided]]
    set undivided [figures [exec tclsh $script -dir $cases undivided]]
    format %.3f [expr {[dict get $divided ugf_divided_mhz] / [dict get $undivided ugf_undivided_mhz]}]
} -result 1.000

test double-gain {twice the gain moves the crossing out of tolerance} -body {
    write_loop $cases doubled {2e4 {1e3 20e6 200e6} {}}
    set measured [figures [exec tclsh $script -dir $cases doubled]]
    set frequency [expr {[analytic_crossing $sixty 1e3 1e10] / 1e6}]
    within [dict get $measured ugf_doubled_mhz] $frequency [expr {0.005 * $frequency}]
} -result 0

test inverted-sign {a loop of the wrong sign fails as positive feedback} -body {
    write_loop $cases inverted $inverted
    list [catch {exec tclsh $script -dir $cases inverted} message] $message
} -match glob -result {1 {*positive feedback at low frequency*}}

test phase-lead {a crossing with phase lead is measured to +180 deg} -body {
    write_loop $cases lead $lead
    set output [exec tclsh $script -dir $cases lead 2>@1]
    set measured [figures $output]
    set expected [analytic_margin $lead 1e3 1e10]
    list [within [dict get $measured pm_lead_deg] $expected 0.2] \
         [expr {$expected > 0 && $expected < 30}] [regexp {lower bound} $output]
} -result {1 1 1}

test encircled {a phase past -180 deg with gain above 0 dB leaves no margin} -body {
    write_loop $cases dipping $dipping
    set measured [figures [exec tclsh $script -dir $cases dipping 2>@1]]
    list [dict get $measured pm_dipping_deg] [expr {[dict get $measured gain_margin_dipping_db] < 0}]
} -result {0.00 1}

test several-crossings {the least of three 0 dB crossings is the margin} -body {
    write_loop $cases twice $twice
    set measured [figures [exec tclsh $script -dir $cases twice 2>@1]]
    set margins {}
    foreach {low high} {1e4 2e6 2e6 2e7 2e7 1e10} {
        lappend margins [analytic_margin $twice $low $high]
    }
    set least [tcl::mathfunc::min {*}$margins]
    list [within [dict get $measured pm_twice_deg] $least 0.2] \
         [expr {[tcl::mathfunc::max {*}$margins] - $least > 30}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Least margin in both orders
# ----------------------------------------------------------------------------
# narrow has the smaller phase margin, sixty the smaller gain margin.
write_loop $cases sixty $sixty
write_loop $cases narrow $narrow

test least-last {the least margin wins when it comes last} -body {
    set measured [figures [exec tclsh $script -dir $cases sixty narrow]]
    list [expr {[dict get $measured pm_deg] == [dict get $measured pm_narrow_deg]}] \
         [expr {[dict get $measured gain_margin_db] == [dict get $measured gain_margin_sixty_db]}] \
         [expr {[dict get $measured pm_narrow_deg] < [dict get $measured pm_sixty_deg]}] \
         [expr {[dict get $measured gain_margin_sixty_db] < [dict get $measured gain_margin_narrow_db]}]
} -result {1 1 1 1}

test least-first {the least margin wins when it comes first} -body {
    set measured [figures [exec tclsh $script -dir $cases narrow sixty]]
    list [expr {[dict get $measured pm_deg] == [dict get $measured pm_narrow_deg]}] \
         [expr {[dict get $measured gain_margin_db] == [dict get $measured gain_margin_sixty_db]}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
proc fails_without_figure {args} {
    set status [catch {exec tclsh $::script -dir $::cases {*}$args} output]
    list $status [regexp {= } $output]
}

proc write_text {name text} {
    makeFile $text loop_$name.txt $::cases
}

test missing-file {a missing loop file fails and prints no figure} -body {
    fails_without_figure sixty absent
} -result {1 0}

test garbled-number {a garbled number fails} -body {
    set text [string map {"e+03 " "x+03 "} [viewFile loop_sixty.txt $cases]]
    write_text garbled $text
    list [fails_without_figure garbled] [catch {loop_margin::parse $text} message] $message
} -match glob -result {{1 0} 1 {unparsed line*}}

test not-a-number {a NaN from a division by zero fails} -body {
    loop_margin::parse "frequency tv tv ti ti\n1e3 nan 0 1 0"
} -returnCodes error -match glob -result {unparsed line*}

test infinite {an infinite value fails} -body {
    loop_margin::parse "frequency tv tv ti ti\n1e3 1 0 inf 0"
} -returnCodes error -match glob -result {unparsed line*}

test short-line {a cut line fails} -body {
    loop_margin::parse "frequency tv tv ti ti\n1e3 1 0 1"
} -returnCodes error -match glob -result {unparsed line*}

test wrong-header {data without its header fails} -body {
    loop_margin::parse "frequency tv tv\n1e3 1 0 1 0"
} -returnCodes error -match glob -result {expected the header*}

test falling-frequency {frequencies out of order fail} -body {
    loop_margin::parse "frequency tv tv ti ti\n2e3 1 0 1 0\n1e3 1 0 1 0"
} -returnCodes error -match glob -result {frequency does not rise*}

test empty-file {an empty file fails} -body {
    write_text empty ""
    fails_without_figure empty
} -result {1 0}

test few-points {a cut sweep fails} -body {
    set lines [lrange [split [viewFile loop_sixty.txt $cases] \n] 0 5]
    loop_margin::parse [join $lines \n]
} -returnCodes error -result {5 frequencies, fewer than 10}

test no-crossing {a loop that never reaches 0 dB fails} -body {
    write_loop $cases short $sixty 1.0 10.0 4
    list [fails_without_figure short] \
         [catch {exec tclsh $script -dir $cases short} message] $message
} -match glob -result {{1 0} 1 {*never crosses 0 dB*}}

test weak-loop {too little gain at low frequency fails} -body {
    write_loop $cases weak $weak
    list [fails_without_figure weak] \
         [catch {exec tclsh $script -dir $cases weak} message] $message
} -match glob -result {{1 0} 1 {*less than 20 dB*}}

test no-loops {a run without loop names fails} -body {
    catch {exec tclsh $script -dir $cases}
} -result 1

file delete -force $cases $known_folder
cleanupTests
