# ============================================================================
# noise.test  Known answers of the noise estimate
# ============================================================================

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches noise.tcl]

# ----------------------------------------------------------------------------
# Weights
# ----------------------------------------------------------------------------
test input-gain {root sum of squared input weights} -body {
    format %.4f [noise::input_gain]
} -result 0.1647

test second-gain {root sum of squared x2 weights} -body {
    format %.5f [noise::second_gain]
} -result 0.00648

# ----------------------------------------------------------------------------
# kT/C and the combination
# ----------------------------------------------------------------------------
test ktc-100f {kT/C of 100 fF at 85 C is 222 uV rms} -body {
    format %.1f [expr {1e6 * sqrt([noise::ktc 85 100e-15])}]
} -result 222.4

test ktc-alone {2 kT/C of 100 fF at 85 C gives 73.3 uV at the input} -body {
    format %.1f [expr {1e6 * [noise::input_referred [expr {2 * [noise::ktc 85 100e-15]}] 0]}]
} -result 73.3

test cds-doubling {one volt rms a cycle on x1 gives 0.5 sqrt(2 * 4) h} -body {
    format %.4f [noise::input_referred 1.0 0]
} -result 0.2329

test factor-of-two {four times the power doubles the result} -body {
    format %.4f [expr {[noise::input_referred 4.0 0] / [noise::input_referred 1.0 0]}]
} -result 2.0000

test second-weaker {integrator 2 counts for about a fifth of integrator 1} -body {
    format %.3f [expr {[noise::input_referred 0 1.0] / [noise::input_referred 1.0 0]}]
} -result 0.197

test order {both integrators add in power, in either order} -body {
    set one [noise::input_referred 1.0 2.0]
    set two [expr {sqrt([noise::input_referred 1.0 0] ** 2 + [noise::input_referred 0 2.0] ** 2)}]
    format %.6f [expr {$one - $two}]
} -result 0.000000

# ----------------------------------------------------------------------------
# Reset noise
# ----------------------------------------------------------------------------
test reset-gains {reset states weigh as m = 65, 4485 and 135 of 97760} -body {
    lmap gain [noise::reset_gains] { format %.6f $gain }
} -result {0.045878 0.001381}

test reset-ci1 {kT/Ci1 of 400 fF at 85 C adds 36.1 uV at the input} -body {
    format %.1f [expr {1e6 * [noise::input_referred 0 0 [noise::ktc 85 400e-15]]}]
} -result 36.1

test reset-quadrature {202.5 uV and the Ci1 reset give 205.7 uV} -body {
    set cycle [expr {(202.5e-6 / [noise::input_referred 1.0 0]) ** 2}]
    format %.1f [expr {1e6 * [noise::input_referred $cycle 0 [noise::ktc 85 400e-15]]}]
} -result 205.7

test reset-ci2 {the Ci2 reset counts far less than the Ci1 reset} -body {
    set first [noise::input_referred 0 0 [noise::ktc 85 400e-15] 0]
    set second [noise::input_referred 0 0 0 [expr {[noise::ktc 85 200e-15] / 0.25}]]
    format %.3f [expr {$second / $first}]
} -result 0.085

test reset-negative {a negative reset power fails} -body {
    noise::input_referred 1.0 0 -1.0
} -returnCodes error -result {negative noise power}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
test negative {a negative power fails} -body {
    noise::input_referred -1.0 0
} -returnCodes error -result {negative noise power}

test no-environment {the command exits 1 outside signoff} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set status [catch {exec tclsh [file join $root benches noise.tcl]}]
    array set ::env $saved
    set status
} -result 1

test garbled-log {a garbled figure from ngspice fails} -body {
    set directory [makeDirectory garbled]
    set fake [file join $directory ngspice]
    set channel [open $fake w]
    puts $channel "#!/bin/sh\necho 'transfer_gain = 0.2x5'\necho 'output_noise_v = 1e-4'"
    close $channel
    file attributes $fake -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) "$directory:$saved"
    set status [catch {noise::run_deck $directory fake {* nothing}} message]
    set ::env(PATH) $saved
    list $status $message
} -result {1 {transfer_gain is not a number in fake}}

test missing-figure {a log without the noise figure fails} -body {
    set directory [makeDirectory missing]
    set fake [file join $directory ngspice]
    set channel [open $fake w]
    puts $channel "#!/bin/sh\necho 'transfer_gain = 0.25'"
    close $channel
    file attributes $fake -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) "$directory:$saved"
    set status [catch {noise::run_deck $directory fake {* nothing}} message]
    set ::env(PATH) $saved
    list $status $message
} -result {1 {fake printed no output_noise_v}}

cleanupTests
