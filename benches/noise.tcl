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
# in power by the two conversions of digital CDS.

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

# ----------------------------------------------------------------------------
# Combination
# ----------------------------------------------------------------------------
# first_v2 is the per-cycle noise power of integrator 1 referred to the
# input, second_v2 that of integrator 2 referred to v1. x1 counts the input
# in units of 0.5 V and x2 in units of a1 a2 0.5 V, so the two enter the loop
# scaled by 2 and by 1 / (a1 0.5) = 10. The result is in volts rms at the
# input, for reset minus signal.
proc noise::input_referred {first_v2 second_v2} {
    variable a1
    if {$first_v2 < 0 || $second_v2 < 0} {
        error "negative noise power"
    }
    set x1_power [expr {4.0 * $first_v2}]
    set x2_power [expr {$second_v2 / ($a1 * 0.5) ** 2}]
    set code_power [expr {[input_gain] ** 2 * $x1_power + [second_gain] ** 2 * $x2_power}]
    return [expr {0.5 * sqrt(2.0 * $code_power)}]
}

proc noise::ktc {temp_c capacitance} {
    variable boltzmann
    return [expr {$boltzmann * ($temp_c + 273.15) / $capacitance}]
}

# ----------------------------------------------------------------------------
# Transfer-state decks
# ----------------------------------------------------------------------------
# The OTA is biased at VCMO through a noiseless 1 TOhm path with a 0.50 V
# offset source, so its operating point is the one of the running loop.
proc noise::deck {which header netlist} {
    variable band_low
    variable band_high
    if {$which == 1} {
        set sampling {
xcs1a      TOP BOT sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcs1b      TOP BOT sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xs3        TOP INN  VDD VDD 0 tgate
xs4        BOT REF  VDD VDD 0 tgate
xs5        REF SRC  VDD VDD 0 tgate
cw_top     TOP 0 5f
cw_bot     BOT 0 8f
cw_ref     REF 0 5f
}
        set feedback {
xci1a      INN PLATE sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci1b      INN PLATE sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci1c      INN PLATE sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci1d      INN PLATE sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci1e      INN PLATE sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci1f      INN PLATE sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci1g      INN PLATE sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci1h      INN PLATE sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci1i      INN PLATE sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci1j      INN PLATE sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
cw_plate   PLATE 0 25f
}
        set source 1.25
    } else {
        set sampling {
xcs2a      TOP BOT sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcs2b      TOP BOT sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcs2c      TOP BOT sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcs2d      TOP BOT sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcd2       TOP BOTD sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xs3        TOP INN  VDD VDD 0 tgate
xs4        BOT SRC  VDD VDD 0 tgate
xsd2       BOTD LATE VDD VDD 0 tgate
xsb1       LATE REFH VDD VDD 0 tgate
vrefh      REFH 0 1.25
cw_top     TOP 0 5f
cw_bot     BOT 0 8f
cw_botd    BOTD 0 5f
cw_late    LATE 0 5f
}
        set feedback {
xci2a      INN PLATE sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xci2b      INN PLATE sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xci2c      INN PLATE sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xci2d      INN PLATE sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xci2e      INN PLATE sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xci2f      INN PLATE sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xci2g      INN PLATE sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xci2h      INN PLATE sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
cw_plate   PLATE 0 15f
}
        set source 0.85
    }
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @SAMPLING@ $sampling \
                            @FEEDBACK@ $feedback @SOURCE@ $source \
                            @LOW@ $band_low @HIGH@ $band_high] {* Integrator in its transfer state, noise
.include @HEADER@
.include @NETLIST@

vsupply    VDD 0 {vdd}
vcmi       VCMI 0 0.35
ibias      VDD IBIAS 10u
xbias      IBIAS IB IB_SPARE VDD 0 bias
rspare     IB_SPARE VDD 100k noisy=0
xota       VCMI INN OUT IB VDD 0 ota
vin        SRC 0 @SOURCE@ ac 1
@SAMPLING@
@FEEDBACK@
xs7        PLATE OUT VDD VDD 0 tgate
cw_inn     INN 0 20f
cw_out     OUT 0 20f
vshift     OUT SHIFT 0.50
rdc        SHIFT INN 1e12 noisy=0

.control
set num_threads=1
ac dec 10 10k 1meg
let across = mag(v(PLATE) - v(INN))
meas ac gain_out find across at=100k
echo "transfer_gain = $&gain_out"
noise v(PLATE,INN) vin dec 20 @LOW@ @HIGH@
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

    puts [format "integrator1_gain = %.4f" [dict get $first transfer_gain]]
    puts [format "integrator2_gain = %.4f" [dict get $second transfer_gain]]
    puts [format "integrator1_cycle_uv = %.1f" [expr {1e6 * sqrt($first_v2)}]]
    puts [format "integrator2_cycle_uv = %.1f" [expr {1e6 * sqrt($second_v2)}]]
    puts [format "ktc_only_uv = %.1f" [expr {1e6 * [input_referred [expr {2.0 * [ktc $temp $cs1]}] 0]}]]
    puts "Estimate from .noise plus kT/C, not a periodic noise analysis:"
    puts [format "input_uv = %.1f" [expr {1e6 * [input_referred $first_v2 $second_v2]}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {noise::main} message]} {
        puts stderr "noise: $message"
        exit 1
    }
}
