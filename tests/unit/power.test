# ============================================================================
# power.test  Parsing and sums of the power command
# ============================================================================

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches power.tcl]

test sum {analog and logic add} -body {
    format %.2f [power::total 250.5 12.25]
} -result 262.75

test parse {figures are read from a log among other lines} -body {
    deck::figures "Note: x\nanalog_uw = 251.3\nother = 4" analog_uw
} -result {analog_uw 251.3}

test sign {a supply current of the wrong sign fails} -body {
    power::total -250.5 12.25
} -returnCodes error -match glob -result {implausible power*}

test missing {a log without the figure fails} -body {
    deck::figures "analog = 251.3" analog_uw
} -returnCodes error -result {no analog_uw in the output}

test garbled {a garbled figure fails} -body {
    deck::figures "logic_uw = 1.2.3" logic_uw
} -returnCodes error -result {logic_uw is not a number: 1.2.3}

test logic-ran {RST low over the window passes} -body {
    power::logic_ran 0.01 1.8
} -result {}

test logic-dead {RST at VDD/2 means the logic never ran} -body {
    power::logic_ran 0.9 1.8
} -returnCodes error -match glob -result {the logic did not run*}

test window {the deck averages over the given cycles} -body {
    set text [power::deck h.spice n.spice f.spice 10 60]
    list [regexp {first \+ 10\) \* tclk} $text] [regexp {first \+ 60\) \* tclk} $text]
} -result {1 1}

cleanupTests
