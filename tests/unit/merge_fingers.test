# ============================================================================
# merge_fingers.test  Parallel fingers of an extracted netlist
# ============================================================================

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout merge_fingers.tcl]

proc case_text {name} {
    global root
    set channel [open [file join $root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc merged_line {name} {
    foreach line [split [merge::netlist [case_text extracted_fingers.spice]] \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
test three-fingers {three 4 um fingers give 12 um in three fingers} -body {
    merged_line X0
} -result {X0 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.87 as=3.48 ps=25.74 w=12 l=3 nf=3}

test turned-finger {a turned finger brings its source area to the source} -body {
    set line [merged_line X0]
    list [regexp {ad=1.74 } $line] [regexp {as=3.48 } $line]
} -result {1 1}

test folded {merged fingers leave the netlist} -body {
    list [merged_line X1] [merged_line X2]
} -result {{} {}}

test other-gate {a finger on another gate stays apart} -body {
    merged_line X3
} -result {X3 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=3 nf=1}

test other-length {a finger of another length stays apart} -body {
    list [lindex [merged_line X4] end-1] [lindex [merged_line X5] end-1]
} -result {l=1 l=0.5}

test count {eight MOSFETs of the case become six} -body {
    set text [case_text extracted_fingers.spice]
    list [merge::count $text] [merge::count [merge::netlist $text]]
} -result {8 6}

test dummies {shorted dummies stay single fingers as drawn} -body {
    list [merged_line X7] [merged_line X8]
} -result {{X7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1} {X8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1}}

test others-copied {capacitors and the MIM are copied unchanged} -body {
    set text [merge::netlist [case_text extracted_fingers.spice]]
    list [string first "X6 OUT IB sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32" $text] \
         [string first "C0 OUT VSS 1.5e-15" $text]
} -match regexp -result {^\d+ \d+$}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
test garbled-parameter {a parameter that is no number fails} -body {
    merge::netlist ".subckt a X\nX0 A B C D sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1x l=0.15\n.ends"
} -returnCodes error -result {parameter w of X0 is not a number: '1x'}

test missing-area {a finger without its junction areas fails} -body {
    merge::netlist ".subckt a X\nX0 A B C D sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends"
} -returnCodes error -result {X0 has no ad}

test unknown-parameter {a parameter the merge does not sum fails} -body {
    merge::netlist ".subckt a X\nX0 A B C D sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15 mult=2\n.ends"
} -returnCodes error -result {parameter 'mult' of X0 is not merged}

test no-subcircuit {a file without one subcircuit fails} -body {
    merge::netlist "X0 A B C D sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15"
} -returnCodes error -result {expected one subcircuit, found 0}

test missing-file {a missing netlist fails the command} -body {
    catch {exec tclsh [file join $root layout merge_fingers.tcl] [file join $root tests cases none.spice] [makeFile {} out.spice]}
} -result 1

cleanupTests
