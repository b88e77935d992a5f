#!/usr/bin/env tclsh
# ============================================================================
# run.tcl  Icarus testbenches of the column logic
# ============================================================================
#
# Usage: tclsh tests/logic/run.tcl ?-bench? ?OUTDIR? ?RTLDIR?
# Run from the project root. OUTDIR defaults to $SIGNOFF_DIR/tests when
# signoff runs the script as its logic bench, and to build/logic/tests
# otherwise. RTLDIR defaults to rtl. The last two lines are the figures
# failures and unknown_outputs. The exit status is 1 on any failure, or with
# -bench, as signoff's logic bench runs it, only when a testbench could not
# run, so that failed checks reach signoff as figures.

set bench_mode 0
if {[lindex $argv 0] eq "-bench"} {
    set bench_mode 1
    set argv [lrange $argv 1 end]
}

if {[llength $argv] > 0} {
    set out_dir [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out_dir [file join $env(SIGNOFF_DIR) tests]
} else {
    set out_dir build/logic/tests
}
set rtl_dir [expr {[llength $argv] > 1 ? [lindex $argv 1] : "rtl"}]
set tb_dir  tests/logic

# ----------------------------------------------------------------------------
# Testbenches and their sources
# ----------------------------------------------------------------------------

set decimator_rtl [list $rtl_dir/decimator.sv]
set logic_rtl     [list $rtl_dir/column_ctrl.sv $rtl_dir/decimator.sv $rtl_dir/column_logic.sv]

set benches [list \
    decimator_tb [concat $decimator_rtl $tb_dir/reference.sv $tb_dir/decimator_tb.sv] \
    sequence_tb  [concat $logic_rtl     $tb_dir/reference.sv $tb_dir/sequence_tb.sv] \
    reset_tb     [concat $logic_rtl     $tb_dir/reset_tb.sv] \
    code_tb      [concat $decimator_rtl $tb_dir/reference.sv $tb_dir/code_tb.sv] \
    model_tb     [concat $logic_rtl     model/channel_model.sv $tb_dir/reference.sv $tb_dir/model_tb.sv] \
]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Runs a command and returns its exit status and merged output
proc run_command {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
            append output "\n" [dict get $options -errorinfo]
        }
    }
    return [list $status $output]
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Compiles and runs one bench. Returns its failures, its unknown outputs and
# whether its exit status agrees with them, or an empty list without a tally.
proc run_bench {bench sources out_dir tb_dir} {
    set vvp $out_dir/$bench.vvp
    set log $out_dir/$bench.log
    file delete -force $vvp $log

    lassign [run_command iverilog -g2012 -Wall -I $tb_dir -s $bench -o $vvp {*}$sources] \
        status output
    if {$status != 0 || ![file exists $vvp]} {
        write_file $log $output
        puts "FAIL: $bench does not compile (see $log)"
        return {}
    }

    lassign [run_command vvp -n $vvp] status output
    write_file $log $output

    # A bench that stops before its tally line counts as failed
    set verdict ""
    set tally   ""
    foreach line [split $output "\n"] {
        if {[regexp {^(PASS|FAIL): } $line]} {
            set verdict $line
        }
        if {[regexp {^tally failures=(\d+) unknown=(\d+)$} $line -> bench_failures bench_unknowns]} {
            set tally [list $bench_failures $bench_unknowns]
        }
    }
    if {$verdict eq "" || $tally eq ""} {
        puts "FAIL: $bench gave no verdict (exit $status, see $log)"
        return {}
    }

    puts $verdict
    lassign $tally bench_failures bench_unknowns
    if {($status == 0) != ($bench_failures == 0) || [string match FAIL:* $verdict] != ($bench_failures > 0)} {
        puts "FAIL: $bench exit status $status disagrees with its tally"
        return [list $bench_failures $bench_unknowns 0]
    }
    return [list $bench_failures $bench_unknowns 1]
}

# ----------------------------------------------------------------------------
# Compile, run and tally
# ----------------------------------------------------------------------------

set failures 0
set unknowns 0
set broken   0

# A Tcl error, such as an output folder that cannot be written, breaks only
# the bench it met, so the figures are still printed.
foreach {bench sources} $benches {
    if {[catch {
        file mkdir $out_dir
        run_bench $bench $sources $out_dir $tb_dir
    } result]} {
        puts "FAIL: $bench stopped the script ([lindex [split $result "\n"] 0])"
        set result {}
    }
    if {[llength $result] != 3} {
        incr broken
        continue
    }
    lassign $result bench_failures bench_unknowns agrees
    incr failures $bench_failures
    incr unknowns $bench_unknowns
    if {!$agrees} {
        incr broken
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# A bench that could not run is one failure, and its unknown count is not
# known, so both figures fail.
incr failures $broken
if {$broken > 0} {
    incr unknowns $broken
}

puts "failures = $failures"
puts "unknown_outputs = $unknowns"
if {$bench_mode} {
    exit [expr {$broken > 0}]
}
exit [expr {$failures > 0 || $unknowns > 0}]
