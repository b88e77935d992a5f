# ============================================================================
# strap_drop.test  Reference drop along a row of columns
# ============================================================================

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root doc strap_drop.tcl]

set tech {
 resist (allm1)/metal1		   125
 resist (allm5)/metal5  	    29
 resist (allm5)/metal5  	    36
}
set sheets [strap::sheet_resistance $tech]

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
test sheet_first_block {the typical block comes first and is read in ohms} -body {
    format %.3f [dict get $sheets m5]
} -result 0.029

test parallel_straps {two straps of a net add in parallel} -body {
    set ohms [strap::column_ohms "# header\nVREFH VREFH m5 20.00 3.20\nVREFH VREFH_TOP m5 20.00 1.60\n" $sheets]
    format %.6f [dict get $ohms VREFH]
} -result 0.120833

test sag_both_ends {a row fed at both ends sags by i r N^2 / 8} -body {
    format %.4f [strap::sag 1e-6 0.1 1000]
} -result 0.0125

test sag_sign {a sinking line sags by the same amount} -body {
    format %.4f [strap::sag -1e-6 0.1 1000]
} -result 0.0125

test gain_both_references {both references move the span} -body {
    format %.3f [strap::gain_lsb 0.001 0.0005]
} -result 1.434

test tap_spacing_known {0.5 LSB at 1 uA and 0.1 Ohm a column on both lines} -body {
    strap::tap_spacing 1e-6 0.1 -1e-6 0.1
} -result 144

test charges_worst_either_order {the largest charge is kept in both row orders} -body {
    set first  "q_vrefh_fc_row1 = 100\nq_vrefh_fc_row2 = 150\nq_vrefl_fc_row1 = -90\nq_vrefl_fc_row2 = -40\nq_vcmi_fc_row1 = 1\nq_vcmo_fc_row1 = -5\n"
    set second "q_vrefh_fc_row1 = 150\nq_vrefh_fc_row2 = 100\nq_vrefl_fc_row1 = -40\nq_vrefl_fc_row2 = -90\nq_vcmi_fc_row1 = 1\nq_vcmo_fc_row1 = -5\n"
    list [dict get [strap::charges $first] VREFH] [dict get [strap::charges $second] VREFH] \
         [dict get [strap::charges $first] VREFL] [dict get [strap::charges $second] VREFL]
} -result {150 150 -90 -90}

test supply_current_known {154.12 uW at 1.80 V is 85.6 uA} -body {
    format %.1f [expr {1e6 * [strap::supply_current "logic_uw = 53.02\nanalog_uw = 154.12\n"]}]
} -result 85.6

test supply_spacing_known {1 mA through 0.01 Ohm a column holds 10 mV at 89 columns} -body {
    strap::spacing_for 1e-3 0.01 0.010
} -result 89

# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------
test charges_missing {a reference without a charge fails} -body {
    strap::charges "q_vrefh_fc_row1 = 100\n"
} -returnCodes error -match glob -result {no charge of *}

test charges_garbled {a charge that is no number fails} -body {
    strap::charges "q_vrefh_fc_row1 = nan(x)\n"
} -returnCodes error -match glob -result {*not a number*}

test strap_garbled {a strap line with a missing field fails} -body {
    strap::column_ohms "VREFH VREFH m5 20.00\n" $sheets
} -returnCodes error -match glob -result {unreadable strap line*}

test strap_unknown_layer {a strap on a metal without a sheet resistance fails} -body {
    strap::column_ohms "VREFH VREFH m4 20.00 3.2\n" $sheets
} -returnCodes error -match glob -result {no sheet resistance*}

test tech_empty {a technology file without metals fails} -body {
    strap::sheet_resistance "tech\nend\n"
} -returnCodes error -match glob -result {no metal sheet*}

test supply_missing {a power log without the analog figure fails} -body {
    strap::supply_current "logic_uw = 53.02\n"
} -returnCodes error -match glob -result {no analog power*}

test supply_garbled {an analog figure that is no number fails} -body {
    strap::supply_current "analog_uw = 1.5e\n"
} -returnCodes error -match glob -result {no analog power*}

cleanupTests
