#!/usr/bin/env tclsh
# ============================================================================
# noise.tcl  Input-referred noise estimate of the channel
# ============================================================================
#
# ngspice has no periodic noise analysis, so this is an estimate. Each
# integrator is held in its ph2 transfer state, and the noise that .noise
# finds across its integrating capacitor, which is the charge kept when ph2
# ends, is referred back through the same path's signal gain. kT/C of every
# sampling capacitor is added for ph1 and again for ph2, so the switch noise
# of ph2 is counted twice. The per-cycle noise of both
# integrators is then weighted as the decimator weights the loop, and doubled
# in power by the two conversions of digital CDS. The kT/C that each reset
# leaves on Ci1 and Ci2 is drawn anew for each conversion, so CDS doubles it
# too instead of cancelling it.

namespace eval noise {
    variable boltzmann  1.380649e-23
    variable cycles     64
    variable weight_sum 97760.0
    variable band_low   10e3
    variable band_high  10e9

    # nominal capacitors, the smaller side of every corner
    variable cs1 80e-15
    variable ci1 400e-15
    variable cs2 100e-15
    variable ci2 200e-15
    variable cd2 25e-15
    variable a1  0.2
    variable a2  0.5
}

# ----------------------------------------------------------------------------
# Decimator weights
# ----------------------------------------------------------------------------
# Input noise on x1 in cycle j is weighted like the input, m (m + 4) with
# m = 64 - j. Noise on x2 is weighted by the first difference of that,
# 2 m + 5, so it reaches the code far weaker.
proc noise::input_gain {} {
    variable cycles
    variable weight_sum
    set sum 0.0
    for {set m 1} {$m <= $cycles} {incr m} {
        set sum [expr {$sum + ($m * ($m + 4) / $weight_sum) ** 2}]
    }
    return [expr {sqrt($sum)}]
}

proc noise::second_gain {} {
    variable cycles
    variable weight_sum
    set sum 0.0
    for {set m 1} {$m <= $cycles} {incr m} {
        set sum [expr {$sum + ((2 * $m + 5) / $weight_sum) ** 2}]
    }
    return [expr {sqrt($sum)}]
}

# The states left by a reset enter the loop one cycle ahead of the first
# input, so they take the weights of m = 65.
proc noise::reset_gains {} {
    variable cycles
    variable weight_sum
    set m [expr {$cycles + 1}]
    return [list [expr {$m * ($m + 4) / $weight_sum}] [expr {(2 * $m + 5) / $weight_sum}]]
}

# ----------------------------------------------------------------------------
# Combination
# ----------------------------------------------------------------------------
# first_v2 is the per-cycle noise power of integrator 1 referred to the
# input, second_v2 that of integrator 2 referred to v1. reset1_v2 and
# reset2_v2 are the noise powers a reset leaves on v1 and, referred to v1, on
# v2. x1 counts the input in units of 0.5 V and x2 in units of a1 a2 0.5 V,
# so the two enter the loop scaled by 2 and by 1 / (a1 0.5) = 10. The result
# is in volts rms at the input, for reset minus signal.
proc noise::input_referred {first_v2 second_v2 {reset1_v2 0.0} {reset2_v2 0.0}} {
    variable a1
    foreach power [list $first_v2 $second_v2 $reset1_v2 $reset2_v2] {
        if {$power < 0} {
            error "negative noise power"
        }
    }
    set x1_power [expr {4.0 * $first_v2}]
    set x2_power [expr {$second_v2 / ($a1 * 0.5) ** 2}]
    lassign [reset_gains] reset1_gain reset2_gain
    set reset_power [expr {($reset1_gain ** 2 * $reset1_v2 + $reset2_gain ** 2 * $reset2_v2) / ($a1 * 0.5) ** 2}]
    set code_power [expr {[input_gain] ** 2 * $x1_power + [second_gain] ** 2 * $x2_power + $reset_power}]
    return [expr {0.5 * sqrt(2.0 * $code_power)}]
}

proc noise::ktc {temp_c capacitance} {
    variable boltzmann
    return [expr {$boltzmann * ($temp_c + 273.15) / $capacitance}]
}

# ----------------------------------------------------------------------------
# Transfer-state decks
# ----------------------------------------------------------------------------
# Each integrator is the drawn and extracted cell, held in ph2 with d = +1
# and its loop joined at INN and SUM. The AC source stands on the reference
# that its sampling capacitor transfers: VREFH through the DAC switches for
# Cs1, VCMO for Cs2. The OTA is biased at VCMO through a noiseless 1 TOhm
# path with a 0.50 V offset source, so its operating point is the one of the
# running loop.
proc noise::deck {which header netlist} {
    variable band_low
    variable band_high
    if {$which == 1} {
        set dut {
xbias      IBIAS IB SPARE VDD 0 bias
vrefh      VREFH 0 1.25 ac 1
vcmo       VCMO 0 0.85
vcol       COL 0 0.75
xdut       COL COL 0 VREFH VREFL VCMI VCMO OUT INN INN
+          0 0 VDD VDD VDD 0 0 VDD IB VDD 0 integrator1
}
        set source vrefh
    } else {
        set dut {
xbias      IBIAS SPARE IB VDD 0 bias
vrefh      VREFH 0 1.25
vcmo       VCMO 0 0.85 ac 1
vin        IN 0 0.85
xdut       IN VREFH VREFL VCMI VCMO OUT INN INN
+          0 0 VDD VDD VDD 0 0 VDD IB VDD 0 integrator2
}
        set source vcmo
    }
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @DUT@ $dut \
                            @SOURCE@ $source \
                            @LOW@ $band_low @HIGH@ $band_high] {* Integrator in its transfer state, noise
.include @HEADER@
.include @NETLIST@

vsupply    VDD 0 {vdd}
vcmi       VCMI 0 0.35
vrefl      VREFL 0 0.25
ibias      VDD IBIAS 10u
rspare     SPARE VDD 100k noisy=0
@DUT@
vshift     OUT SHIFT 0.50
rdc        SHIFT INN 1e12 noisy=0

.control
set num_threads=1
ac dec 10 10k 1meg
let across = mag(v(xdut.plate) - v(INN))
meas ac gain_out find across at=100k
echo "transfer_gain = $&gain_out"
noise v(xdut.plate,INN) @SOURCE@ dec 20 @LOW@ @HIGH@
setplot noise2
echo "output_noise_v = $&onoise_total"
.endc
.end
}]
}

proc noise::run_deck {directory name text} {
    set path [file join $directory $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed on $name: [string range $output end-400 end]"
    }
    set log [open [file join $directory $name.log] w]
    puts $log $output
    close $log
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(transfer_gain|output_noise_v) = (\S+)$} [string trim $line] -> key value]} {
            if {![string is double -strict $value]} {
                error "$key is not a number in $name"
            }
            dict set figures $key $value
        }
    }
    foreach key {transfer_gain output_noise_v} {
        if {![dict exists $figures $key]} {
            error "$name printed no $key"
        }
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
proc noise::main {} {
    global env
    variable cs1
    variable cs2
    variable cd2
    variable ci1
    variable ci2
    variable a2
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set temp $env(SIGNOFF_TEMP)

    set first [run_deck $env(SIGNOFF_DIR) integrator1_noise \
                   [deck 1 $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]]
    set second [run_deck $env(SIGNOFF_DIR) integrator2_noise \
                    [deck 2 $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]]

    set ota1_v2 [expr {([dict get $first output_noise_v] / [dict get $first transfer_gain]) ** 2}]
    set ota2_v2 [expr {([dict get $second output_noise_v] / [dict get $second transfer_gain]) ** 2}]
    set first_v2 [expr {2.0 * [ktc $temp $cs1] + $ota1_v2}]
    set second_v2 [expr {2.0 * [ktc $temp $cs2] + 2.0 * [ktc $temp $cd2] * ($cd2 / $cs2) ** 2 + $ota2_v2}]

    set reset1_v2 [ktc $temp $ci1]
    set reset2_v2 [expr {[ktc $temp $ci2] / $a2 ** 2}]

    puts [format "integrator1_gain = %.4f" [dict get $first transfer_gain]]
    puts [format "integrator2_gain = %.4f" [dict get $second transfer_gain]]
    puts [format "integrator1_cycle_uv = %.1f" [expr {1e6 * sqrt($first_v2)}]]
    puts [format "integrator2_cycle_uv = %.1f" [expr {1e6 * sqrt($second_v2)}]]
    puts [format "ktc_only_uv = %.1f" [expr {1e6 * [input_referred [expr {2.0 * [ktc $temp $cs1]}] 0]}]]
    puts [format "reset_uv = %.1f" [expr {1e6 * [input_referred 0 0 $reset1_v2 $reset2_v2]}]]
    puts "Estimate from .noise plus kT/C, not a periodic noise analysis:"
    puts [format "input_uv = %.1f" [expr {1e6 * [input_referred $first_v2 $second_v2 $reset1_v2 $reset2_v2]}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {noise::main} message]} {
        puts stderr "noise: $message"
        exit 1
    }
}
