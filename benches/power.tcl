#!/usr/bin/env tclsh
# ============================================================================
# power.tcl  Column power at typical, channel and logic
# ============================================================================
#
# The channel runs in the channel bench's fixture through the first row's
# reset conversion, and VDDA power is averaged over cycles 10 to 60 of it.
# The bench references, IBIAS and CLK sit on rails of their own and are not
# counted. The logic's share, on VDDD, comes from its synthesised netlist,
# and the row adds both supplies.

source [file join [file dirname [info script]] deck.tcl]

namespace eval power {
    variable window_start 10
    variable window_end   60
}

proc power::deck {header netlist fixture window_start window_end} {
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @FIXTURE@ $fixture \
                            @START@ $window_start @END@ $window_end] {* Channel power over one reset conversion
.include @HEADER@
.include @NETLIST@
.param first_transfer = 1
.include @FIXTURE@

.csparam from_cs = {(first + @START@) * tclk}
.csparam to_cs   = {(first + @END@) * tclk}

.control
set num_threads=1
save i(vsupply) v(RST)
tran 1n $&to_cs
meas tran supply_current avg i(vsupply) from=$&from_cs to=$&to_cs
meas tran reset_mean avg v(RST) from=$&from_cs to=$&to_cs
let analog = -1e6 * supply_current * @vdd_value@
echo "analog_uw = $&analog"
echo "reset_mean_v = $&reset_mean"
.endc
.end
}]
}

# The integrators leave reset for the conversion, so RST sits low over the
# whole window. A logic that did not start leaves it near VDD/2 or VDD.
proc power::logic_ran {reset_mean_v vdd} {
    if {$reset_mean_v > 0.1 * $vdd} {
        error "the logic did not run: RST averages $reset_mean_v V in the window"
    }
}

proc power::total {analog_uw logic_uw} {
    if {$analog_uw <= 0 || $logic_uw < 0} {
        error "implausible power: analog $analog_uw uW, logic $logic_uw uW"
    }
    return [expr {$analog_uw + $logic_uw}]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
proc power::main {} {
    global env
    variable window_start
    variable window_end
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    # The fixture is copied in with the project root written into the
    # co-simulation path, and the column comes from the netlist, extracted.
    set fixture [file join $env(SIGNOFF_DIR) channel_fixture.spice]
    deck::write $fixture [deck::inline benches/channel_fixture.spice [pwd] {spice/channel.spice spice/integrator1.spice spice/integrator2.spice}]

    set text [deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $fixture $window_start $window_end]
    set text [string map [list @vdd_value@ $env(SIGNOFF_VDD)] $text]
    set path [file join $env(SIGNOFF_DIR) power.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel

    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed: [string range $output end-400 end]"
    }
    set figures [deck::figures $output {analog_uw reset_mean_v}]
    logic_ran [dict get $figures reset_mean_v] $env(SIGNOFF_VDD)
    set analog [dict get $figures analog_uw]

    set logic_dir [file join $env(SIGNOFF_DIR) logic_power]
    if {[catch {exec tclsh benches/logic_power.tcl $logic_dir 2>@1} output]} {
        error "logic power failed: [string range $output end-400 end]"
    }
    set logic [dict get [deck::figures $output logic_uw] logic_uw]

    puts [format "analog_uw = %.2f" $analog]
    puts [format "logic_uw = %.2f" $logic]
    puts [format "column_uw = %.2f" [total $analog $logic]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {power::main} message]} {
        puts stderr "power: $message"
        exit 1
    }
}
