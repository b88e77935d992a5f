#!/usr/bin/env tclsh
# ============================================================================
# logic_power_routed.tcl  Column logic power at typical, routed netlist
# ============================================================================
#
# Usage: tclsh benches/logic_power_routed.tcl ?FLOWDIR? ?OUTDIR?   (from the project root)
# FLOWDIR is the run folder of flow/flow.tcl (build/flow by default).

set flow_dir [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/flow"}]]
set out_dir  [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/flow_power"}]]
set root     [pwd]

proc fail {message} {
    puts stderr "logic_power_routed: $message"
    exit 1
}

# Runs a command in a folder, keeps its output in a log, and stops on failure
proc run_step {name folder seconds args} {
    global out_dir
    set log [file join $out_dir $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec timeout $seconds {*}$args < /dev/null >& $log} message]
    cd $here
    if {$failed} {
        fail "$name failed ($message), see $log"
    }
    return $log
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set cells   $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set models  [list $cells/verilog/primitives.v $cells/verilog/sky130_fd_sc_hd.v]
set results $flow_dir/results/sky130hd/column_logic/base
set netlist $results/6_final.v
set spef    $results/6_final.spef
set bench   $root/benches/logic_power/power_tb.sv

foreach path [concat $liberty $models $netlist $spef $bench] {
    if {![file readable $path]} {
        fail "missing $path (run tclsh flow/flow.tcl first)"
    }
}

# The clock tree of the flow must be in the netlist, or the clock share is
# that of an ideal net.
if {![regexp {sky130_fd_sc_hd__clkbuf_\d+\s+\S*clkbuf} [read_text $netlist]]} {
    fail "no clock tree buffer in $netlist"
}

file delete -force $out_dir
file mkdir $out_dir

# ----------------------------------------------------------------------------
# Gate-level row
# ----------------------------------------------------------------------------

# The bench checks A3 at VALID, so a netlist that converts wrongly fails here.
run_step compile $out_dir 300 iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 \
    -o power_tb.vvp {*}$models $netlist $bench
run_step simulate $out_dir 300 vvp -n power_tb.vvp
if {![file exists $out_dir/logic_power.vcd]} {
    fail "the row wrote no VCD"
}

# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

# 10 MHz, with the extracted wires and the built clock tree
write_text $out_dir/power.tcl "read_liberty $liberty
read_verilog $netlist
link_design column_logic
create_clock -name clk -period 100 \[get_ports clk\]
set_propagated_clock \[all_clocks\]
read_spef $spef
report_parasitic_annotation
read_vcd -scope power_tb/dut logic_power.vcd
report_power -digits 4
exit
"
set log    [run_step power $out_dir 300 sta -no_splash -exit power.tcl]
set report [read_text $log]

if {[regexp -line {^Found [1-9]\d* partially unannotated drivers} $report]} {
    fail "the SPEF leaves nets partly unannotated, see $log"
}
if {![regexp -line {Annotated (\d+) pin activities} $report -> annotated] || $annotated == 0} {
    fail "no switching activity read from the VCD, see $log"
}
if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $report -> internal switching leakage total]} {
    fail "no total in the power report, see $log"
}
foreach value [list $internal $switching $leakage $total] {
    if {![string is double -strict $value]} {
        fail "unreadable power figure '$value', see $log"
    }
}
if {$total <= 0.0} {
    fail "power total is $total W, see $log"
}

puts [format "logic_routed_uw = %.2f" [expr {$total * 1e6}]]
