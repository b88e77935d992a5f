#!/usr/bin/env tclsh
# ============================================================================
# flow.tcl  Stock OpenROAD flow of column_logic, with its figures
# ============================================================================
#
# Usage: tclsh flow/flow.tcl   (from the project root; SIGNOFF_DIR names the run folder)

set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run_dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set run_dir [file normalize build/flow]
}

proc fail {message} {
    global scratch
    if {[info exists scratch]} {
        file delete -force $scratch
    }
    puts stderr "flow: $message"
    exit 1
}

# Runs a command in the run folder under a time-out, output to a log
proc run_step {name seconds args} {
    global run_dir
    set log [file join $run_dir $name.log]
    set here [pwd]
    cd $run_dir
    set failed [catch {exec timeout $seconds {*}$args < /dev/null >& $log} message]
    cd $here
    if {$failed} {
        if {[lindex $::errorCode 0] eq "CHILDSTATUS" && [lindex $::errorCode 2] == 124} {
            fail "$name timed out after $seconds s, see $log"
        }
        fail "$name failed ($message), see $log"
    }
    return $log
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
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

# One figure from a tool log, as "key value" on a line of its own
proc figure {log key} {
    if {![regexp -line "^$key (\\S+)\$" [read_text $log] -> value]} {
        fail "no $key in $log"
    }
    if {![string is double -strict $value]} {
        fail "unreadable $key '$value' in $log"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach tool {timeout make yosys openroad sta klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}

set config  $root/flow/config.mk
set sdc     $root/flow/constraint.sdc
set kit_lib $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
# The comparator's share of the d budget is taken at -20 C, so d is also
# timed on the cold slow cells, where the adders are slower than hot.
set corners [dict create \
    slow      $kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
    slow_cold $kit_lib/sky130_fd_sc_hd__ss_n40C_1v60.lib \
    fast      $kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib]

foreach path [concat $config $sdc $env(FLOW_HOME)/Makefile [dict values $corners]] {
    if {![file readable $path]} {
        fail "missing $path"
    }
}

# Only the flow's own folders are cleared, because SIGNOFF_DIR also holds
# the command log of signoff.
file mkdir $run_dir
foreach folder {logs objects reports results} {
    file delete -force [file join $run_dir $folder]
}
foreach old [glob -nocomplain -directory $run_dir make_*.log antenna.* timing_*] {
    file delete -force $old
}

# yosys-abc hangs with a long TMPDIR where TERM is unset, as in CI.
unset -nocomplain env(TMPDIR)
set scratch [exec mktemp -d -t column_flow.XXXXXX]
set env(TMPDIR) $scratch

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------

# make runs in the run folder, so that files the tools leave in their
# working folder stay out of the source tree and of FLOW_HOME.
set make_args [list make -f $env(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=$config WORK_HOME=$run_dir FLOW_VARIANT=base NUM_CORES=1]

foreach {stage seconds} {synth 300 floorplan 300 place 300 cts 300 route 1200 finish 600} {
    run_step make_$stage $seconds {*}$make_args $stage
}

set results $run_dir/results/sky130hd/column_logic/base
set reports $run_dir/reports/sky130hd/column_logic/base
set logs    $run_dir/logs/sky130hd/column_logic/base

foreach path [list $results/6_final.odb $results/6_final.v $results/6_final.spef \
                   $reports/5_route_drc.rpt $logs/5_2_route.json] {
    if {![file exists $path]} {
        fail "the flow wrote no [file tail $path]"
    }
}

# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

# Counted: the markers of the detailed router's last pass (5_route_drc.rpt,
# empty when clean), which must agree with its metric, plus the nets that
# break an antenna rule in 6_final.odb.
set drc_markers [regexp -all -line {^\s*violation type:} [read_text $reports/5_route_drc.rpt]]
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} [read_text $logs/5_2_route.json] -> drc_metric]} {
    fail "no DRC count in $logs/5_2_route.json"
}
if {$drc_markers != $drc_metric} {
    fail "5_route_drc.rpt holds $drc_markers markers and the router counted $drc_metric"
}

write_text $run_dir/antenna.tcl "read_db $results/6_final.odb
if {!\[design_is_routed\]} {
    puts \"unrouted nets\"
    exit 1
}
puts \"antenna_nets \[check_antennas -report_file $run_dir/antenna.rpt\]\"
exit
"
set log [run_step antenna 300 openroad -no_splash -no_init -threads 1 -exit antenna.tcl]
set antenna_nets [figure $log antenna_nets]

set violations [expr {$drc_markers + $antenna_nets}]

# ----------------------------------------------------------------------------
# Slack, one corner at a time
# ----------------------------------------------------------------------------

# The SDC carries the 5 % derate. Recovery and removal count with setup and
# hold. The SPEF is the flow's one extraction, used at both corners.
set sta_template {set sta_recovery_removal_checks_enabled 1
read_liberty @LIB@
read_verilog @RESULTS@/6_final.v
link_design column_logic
read_sdc @SDC@
set_propagated_clock [all_clocks]
read_spef @RESULTS@/6_final.spef

# A driver may lack parasitics only where its net has no load. A driver that
# can't be found counts as loaded.
proc load_count {name} {
    set pattern [string map {[ \\[ ] \\]} $name]
    if {[string first / $name] < 0} {
        if {[get_ports -quiet $pattern] eq ""} {
            return 1
        }
        set net [get_nets -quiet $pattern]
    } else {
        set driver [get_pins -quiet $pattern]
        if {$driver eq ""} {
            return 1
        }
        set net [get_nets -quiet -of_objects $driver]
    }
    if {$net eq "" || $net eq "NULL"} {
        return 0
    }
    return [expr {[llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] - 1}]
}

with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
set loaded 0
foreach line [split $annotation \n] {
    set name [string trim $line]
    if {$name ne "" && ![string match "Found *" $name] && [load_count $name] > 0} {
        incr loaded
    }
}
puts "unannotated_nets $loaded"

with_output_to_variable unconstrained { check_setup -verbose }
puts "check_setup_lines [llength [split [string trim $unconstrained] \n]]"
puts $unconstrained

set rise [all_registers -rise_clock clk]
set fall [all_registers -fall_clock clk]
set ph2  [all_registers -rise_clock ph2]
foreach {label from to} [list rise_to_rise $rise $rise rise_to_fall $rise $fall \
                              rise_to_ph2 $rise $ph2 ph2_to_ph2 $ph2 $ph2 ph2_to_rise $ph2 $rise] {
    puts "paths_$label [llength [find_timing_paths -from $from -to $to -path_delay min_max]]"
    report_checks -from $from -to $to -path_delay min_max -digits 3
}
report_checks -from [all_inputs -no_clocks] -path_delay min_max -digits 3
report_checks -to [all_outputs] -path_delay min_max -digits 3

set d_path [find_timing_paths -from [get_ports d] -path_delay max]
if {[llength $d_path] == 0} {
    puts "no path from d"
    exit 1
}
puts "d_setup_slack [format %.6f [get_property [lindex $d_path 0] slack]]"
puts "setup_slack [format %.6f [worst_slack -max]]"
puts "hold_slack [format %.6f [worst_slack -min]]"
exit
}

foreach corner [dict keys $corners] {
    set script [string map [list @LIB@ [dict get $corners $corner] @RESULTS@ $results @SDC@ $sdc] $sta_template]
    write_text $run_dir/timing_$corner.tcl $script
    set log [run_step timing_$corner 300 sta -no_splash -exit timing_$corner.tcl]

    if {[figure $log check_setup_lines] != 0} {
        fail "check_setup is not clean at $corner, see $log"
    }
    if {[figure $log unannotated_nets] != 0
        || [regexp -line {^Found [1-9]\d* partially unannotated drivers} [read_text $log]]} {
        fail "the SPEF leaves loaded nets unannotated at $corner, see $log"
    }
    foreach label {rise_to_rise rise_to_fall rise_to_ph2 ph2_to_ph2 ph2_to_rise} {
        if {[figure $log paths_$label] == 0} {
            fail "no $label register path at $corner, see $log"
        }
    }
    set setup [figure $log setup_slack]
    set hold  [figure $log hold_slack]
    if {abs($setup) > 1e6 || abs($hold) > 1e6} {
        fail "no setup or no hold path at $corner, see $log"
    }
    set slack($corner) [expr {min($setup, $hold)}]
    set d_slack($corner) [figure $log d_setup_slack]
}

file delete -force $scratch

puts "violations = $violations"
puts [format "slack_slow_ns = %.3f" $slack(slow)]
puts [format "slack_slow_cold_ns = %.3f" $slack(slow_cold)]
puts [format "slack_fast_ns = %.3f" $slack(fast)]
puts [format "d_slack_slow_ns = %.3f" $d_slack(slow)]
puts [format "d_slack_slow_cold_ns = %.3f" $d_slack(slow_cold)]
