# ============================================================================
# bias.tcl  Layout of the cascode bias mirrors
# ============================================================================
#
# Keep any DRC command after the GDS write. Loading Magic's full DRC style
# changes the GDS output style, which then drops the RPM layer of R0.

units microns
snap internal
drc off

set here [file dirname [info script]]
source [file join $here draw.tcl]

load bias

set width  20.0
set height 13.5
set tracks {1.35 2.35 2.85 17.65 18.15 18.65 19.65}   ;# PH2 TSEL CLK FORCE RSTB RST D
set ib1_x  12.29
set ib2_x  13.29

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Two rows of one diffusion each, every branch a mirror unit in series with
# its cascode. Row A is IB1 MC1 N1 MN1 VSS MN0 NM MC0 NB and row B mirrors
# it as NB MC0 NM MN0 VSS MN2 N2 MC2 IB2, so MN1, MN2 and the two MN0 units
# form a cross-quad about the centre, and the cascodes a second one. The
# four active gate columns run through both rows: IBIAS, NB, NB, IBIAS.
# Each end finger is a dummy tied on all terminals to the stripe beside it,
# because a dummy whose gate sat on VSS would join two different nets.

set stack {nfet_01v8 {w 2 l 2 nf 6 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}}   ;# W 2 L 2, the schematic's unit
set row_b 5.95
set row_a 8.75
set half  1.0                      ;# half the diffusion height
proc stripe {index} { expr {10.0 + ($index - 3) * 2.29} }
proc gate {index} { expr {10.0 + ($index - 2.5) * 2.29} }

device row_b {*}$stack 10.0 $row_b
device row_a {*}$stack 10.0 $row_a

set below_b [expr {$row_b - $half - 0.35}]    ;# dummy contacts of row B
set above_a [expr {$row_a + $half + 0.35}]    ;# NB gates and dummies of row A
set ibias_y [expr {$above_a + 0.5}]           ;# IBIAS gates
set nb_y    [expr {$ibias_y + 0.5}]           ;# NB line back to the left
set ib1_y   [expr {$nb_y + 0.5}]              ;# IB1 across to its track

# Gate contact of one gate column, with its poly from the row edge
proc gate_contact {index y edge} {
    set x [gate $index]
    rect poly [expr {$x - 1.0}] $edge [expr {$x + 1.0}] [expr {$y + ($y > $edge ? 0.165 : -0.165)}]
    rect polycont [expr {$x - 0.8}] [expr {$y - 0.085}] [expr {$x + 0.8}] [expr {$y + 0.085}]
}

# gate columns 1 to 4 across the gap
set gap_low  [expr {$row_b + $half}]
set gap_high [expr {$row_a - $half}]
foreach index {1 2 3 4} {
    set x [gate $index]
    rect poly [expr {$x - 1.0}] $gap_low [expr {$x + 1.0}] $gap_high
}

# row B dummies: NB at the left, IB2 at the right
set edge_b [expr {$row_b - $half}]
gate_contact 0 $below_b $edge_b
gate_contact 5 $below_b $edge_b
foreach index {0 1 5 6} {
    set x [stripe $index]
    rect li [expr {$x - 0.085}] [expr {$below_b - 0.085}] [expr {$x + 0.085}] [expr {$edge_b - 0.02}]
}
rect li [expr {[stripe 0] - 0.085}] [expr {$below_b - 0.085}] [expr {[stripe 1] + 0.085}] [expr {$below_b + 0.085}]
rect li [expr {[stripe 5] - 0.085}] [expr {$below_b - 0.085}] [expr {[stripe 6] + 0.085}] [expr {$below_b + 0.085}]

# row A: dummies, NB gates and IBIAS gates
set edge_a [expr {$row_a + $half}]
foreach index {0 2 3 5} { gate_contact $index $above_a $edge_a }
foreach index {1 4} { gate_contact $index $ibias_y $edge_a }
foreach index {0 1 5 6} {
    set x [stripe $index]
    rect li [expr {$x - 0.085}] [expr {$edge_a + 0.02}] [expr {$x + 0.085}] [expr {$above_a + 0.085}]
}
rect li [expr {[stripe 0] - 0.085}] [expr {$above_a - 0.085}] [expr {[stripe 1] + 0.085}] [expr {$above_a + 0.085}]
rect li [expr {[gate 2] - 0.88}] [expr {$above_a - 0.085}] [expr {[stripe 6] + 0.085}] [expr {$above_a + 0.085}]
rect li [expr {[gate 1] - 0.88}] [expr {$ibias_y - 0.085}] [expr {[gate 4] + 0.88}] [expr {$ibias_y + 0.085}]

# NM joins its two stripes on li across the gap
set gap_y [expr {($gap_low + $gap_high) / 2.0}]
rect li [expr {[stripe 2] - 0.085}] [expr {$gap_low + 0.02}] [expr {[stripe 2] + 0.085}] [expr {$gap_y + 0.085}]
rect li [expr {[stripe 4] - 0.085}] [expr {$gap_y - 0.085}] [expr {[stripe 4] + 0.085}] [expr {$gap_high - 0.02}]
rect li [expr {[stripe 2] - 0.085}] [expr {$gap_y - 0.085}] [expr {[stripe 4] + 0.085}] [expr {$gap_y + 0.085}]

# ----------------------------------------------------------------------------
# Level-shift resistor
# ----------------------------------------------------------------------------
# R0 is three 10 um segments in series. IBIAS enters the bottom segment at
# the right and NB leaves the top one at the left, below row B's NB end.

set res_y     2.6
set res_pitch 0.83
device r0 res_high_po_0p35 {w 0.35 l 10 nx 3 guard 0} 10.0 $res_y 90   ;# 30 um in three 10 um segments
set seg_low    [expr {$res_y - $res_pitch}]
set seg_high   [expr {$res_y + $res_pitch}]
set head_left  3.1
set head_right 16.9

# heads in series: low and middle at the left, middle and high at the right
rect m1 [expr {$head_left - 0.15}] [expr {$seg_low - 0.125}] [expr {$head_left + 0.15}] [expr {$res_y + 0.125}]
rect m1 [expr {$head_right - 0.15}] [expr {$res_y - 0.125}] [expr {$head_right + 0.15}] [expr {$seg_high + 0.125}]

# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

# VSS: both centre stripes down to the rail
foreach y [list $row_a $row_b] {
    rect mcon 9.915 [expr {$y - 0.84}] 10.085 [expr {$y + 0.84}]
}
rect m1 9.855 0.27 10.145 [expr {$row_a + 0.9}]

# NB: row B's end, the resistor and row A's end through the left column
set nb_x [stripe 0]
rect mcon [expr {$nb_x - 0.085}] [expr {$below_b - 0.085}] [expr {$nb_x + 0.085}] [expr {$below_b + 0.085}]
rect m1 [expr {$nb_x - 0.145}] [expr {$seg_high - 0.125}] [expr {$nb_x + 0.145}] [expr {$nb_y + 0.15}]
rect m1 [expr {$nb_x - 0.145}] [expr {$nb_y - 0.15}] [expr {[stripe 6] + 0.145}] [expr {$nb_y + 0.15}]
rect m1 [expr {[stripe 6] - 0.145}] [expr {$above_a - 0.15}] [expr {[stripe 6] + 0.145}] [expr {$nb_y + 0.15}]
rect mcon [expr {[stripe 6] - 0.085}] [expr {$above_a - 0.085}] [expr {[stripe 6] + 0.085}] [expr {$above_a + 0.085}]

# IBIAS: from the bottom edge to the resistor and up to the gate line
rect m2 9.87 0 10.13 [expr {$ibias_y + 0.16}]
rect m2 9.87 [expr {$seg_low - 0.13}] [expr {$head_right + 0.13}] [expr {$seg_low + 0.13}]
via via1 $head_right $seg_low 1
via via1 10.0 $ibias_y
rect mcon 9.915 [expr {$ibias_y - 0.085}] 10.085 [expr {$ibias_y + 0.085}]

# IB1: row A's end up and across to its track
set ib1_from [stripe 1]
rect mcon [expr {$ib1_from - 0.085}] [expr {$above_a - 0.085}] [expr {$ib1_from + 0.085}] [expr {$above_a + 0.085}]
via via1 $ib1_from $above_a
rect m2 [expr {$ib1_from - 0.13}] $above_a [expr {$ib1_from + 0.13}] [expr {$ib1_y + 0.13}]
rect m2 [expr {$ib1_from - 0.13}] [expr {$ib1_y - 0.13}] [expr {$ib1_x + 0.1}] [expr {$ib1_y + 0.13}]
rect m2 [expr {$ib1_x - 0.1}] $ib1_y [expr {$ib1_x + 0.1}] $height

# IB2: row B's end across to its track and up
set ib2_from [stripe 5]
rect mcon [expr {$ib2_from - 0.085}] [expr {$below_b - 0.085}] [expr {$ib2_from + 0.085}] [expr {$below_b + 0.085}]
via via1 $ib2_from $below_b
rect m2 [expr {$ib2_x - 0.1}] [expr {$below_b - 0.13}] [expr {$ib2_from + 0.13}] [expr {$below_b + 0.13}]
rect m2 [expr {$ib2_x - 0.1}] $below_b [expr {$ib2_x + 0.1}] $height

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
# The VSS rail along the bottom edge and tap columns at both sides, with
# taps 0.32 um inside the side edges so that their implant keeps half its
# spacing from a mirrored neighbour's. VDD has no device here, so its bar
# stands alone.

proc tap_strip {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set cy [expr {($y1 + $y2) / 2.0}]
        rect li   [expr {$x1 + 0.04}] [expr {$cy - 0.085}] [expr {$x2 - 0.04}] [expr {$cy + 0.085}]
        rect psc  [expr {$x1 + 0.12}] [expr {$cy - 0.085}] [expr {$x2 - 0.12}] [expr {$cy + 0.085}]
        rect mcon [expr {$x1 + 0.12}] [expr {$cy - 0.085}] [expr {$x2 - 0.12}] [expr {$cy + 0.085}]
    } else {
        set cx [expr {($x1 + $x2) / 2.0}]
        rect li   [expr {$cx - 0.085}] [expr {$y1 + 0.04}] [expr {$cx + 0.085}] [expr {$y2 - 0.04}]
        rect psc  [expr {$cx - 0.085}] [expr {$y1 + 0.12}] [expr {$cx + 0.085}] [expr {$y2 - 0.12}]
        rect mcon [expr {$cx - 0.085}] [expr {$y1 + 0.12}] [expr {$cx + 0.085}] [expr {$y2 - 0.12}]
    }
}

rect m1 0 0.27 $width 0.75
tap_strip 0.32 0.34 19.68 0.68
foreach {x1 x2} {0.32 1.0  19.0 19.68} {
    tap_strip $x1 0.34 $x2 11.3
    rect m1 [expr {$x1 - 0.07}] 0.27 [expr {$x2 + 0.07}] 11.3
}

set vss_bar {0.15 1.15}
set vdd_bar {12.25 13.25}
rect m3 0 [lindex $vss_bar 0] $width [lindex $vss_bar 1]
rect m3 0 [lindex $vdd_bar 0] $width [lindex $vdd_bar 1]
foreach x {4.5 7.5 12.5 15.5} {
    via via1 $x 0.51
    via via2 $x 0.51
}

# ----------------------------------------------------------------------------
# Tracks that pass through
# ----------------------------------------------------------------------------

foreach x $tracks {
    rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
}

# ----------------------------------------------------------------------------
# Ports, in the order of the subcircuit
# ----------------------------------------------------------------------------

pin IBIAS m2 9.87 0 10.13 0.4
pin IB1   m2 [expr {$ib1_x - 0.1}] [expr {$height - 0.4}] [expr {$ib1_x + 0.1}] $height
pin IB2   m2 [expr {$ib2_x - 0.1}] [expr {$height - 0.4}] [expr {$ib2_x + 0.1}] $height
pin VDD   m3 0 [lindex $vdd_bar 0] 0.6 [lindex $vdd_bar 1]
pin VSS   m3 0 [lindex $vss_bar 0] 0.6 [lindex $vss_bar 1]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
gds write bias.gds
quit -noprompt
