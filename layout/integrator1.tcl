# ============================================================================
# integrator1.tcl  First integrator at the 20 um column pitch
# ============================================================================
#
# Keep any DRC command after the GDS write. Loading Magic's full DRC style
# changes the GDS output style, which then drops the RPM layer of RZ and
# turns it into a generic poly resistor for LVS.

units microns
snap internal
drc off

set here [file dirname [info script]]
foreach part {draw tgate input_mux ota} { source [file join $here $part.tcl] }

load integrator1

# ----------------------------------------------------------------------------
# Frame
# ----------------------------------------------------------------------------
# From the bottom up: the OTA, switch row A (reset switches), the capacitor
# array, switch row B (sampling and DAC switches) and the input multiplexer,
# flipped so that its VDD rail faces row B's and its VSS rail is at the top.

set frame(width)  20.0
set frame(row_a)  60.0
set frame(array)  75.3
set frame(row_b)  116.4
set frame(mux)    [expr {$frame(row_b) + 14.95}]
set frame(height) [expr {$frame(mux) + 14.95}]

# control track centres and metal-4 margin lines
array set control  {PH1 0.35 PH1D 0.85 PH2 1.35 PH2D 1.85 TSEL 2.35 RSTB 18.15 RST 18.65 DB 19.15 D 19.65}
array set margin {VCMI 0.4 VCMO 1.125 VSS 18.9 VDD 19.6}

# Supply tie from a metal-4 margin line down to a metal-1 rail at x
proc supply_tie {line_x x y} {
    via via3 $line_x $y
    rect m3 [expr {min($x, $line_x) - 0.16}] [expr {$y - 0.2}] [expr {max($x, $line_x) + 0.16}] [expr {$y + 0.2}]
    via via2 $x $y
    via via1 $x $y
}

# Row rails and well across the frame; a flipped row has VDD at the bottom
proc row_rails {y flipped} {
    global frame
    if {$flipped} {
        rect m1 0 [expr {$y + 0.27}] $frame(width) [expr {$y + 0.75}]
        rect m1 0 [expr {$y + 14.47}] $frame(width) [expr {$y + 14.95}]
        rect nwell 0 $y $frame(width) [expr {$y + 9.35}]
    } else {
        rect m1 0 $y $frame(width) [expr {$y + 0.48}]
        rect m1 0 [expr {$y + 14.2}] $frame(width) [expr {$y + 14.68}]
        rect nwell 0 [expr {$y + 5.6}] $frame(width) [expr {$y + 14.95}]
    }
}

place ota ota 0 0

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# Three columns by six rows of the 40 fF unit, each turned so that its
# bottom-plate contact strip lies below (D) or above (U) it. Rows 3 and 4
# face each other with their top plates, rows 2 and 3 and rows 4 and 5 with
# their strips. Ci1's bottom plates (PLATE) are joined on metal 3 and its top
# plates (SUM) on a metal-5 ladder; Cs1 has a metal-4 staple on TOP and a
# metal-3 bridge on BOT. TOP, BOT and PLATE leave on metal 4 in the gaps
# between the columns.

# plan, row 1 at the bottom
set plan {
    {d d d}
    {i i i}
    {i s i}
    {i s i}
    {i i i}
    {d d d}
}
set strip_side {D U D U D U}
set column_x   {3.9 10.0 16.1}
set row_gap    {1.2 0.4 1.2 0.4 1.2}     ;# plate to plate above rows 1 to 5

set y $frame(array)
for {set row 1} {$row <= 6} {incr row} {
    set unit_bottom($row) $y
    if {$row < 6} { set y [expr {$y + 6.18 + [lindex $row_gap [expr {$row - 1}]]}] }
}
proc side {row} {
    global strip_side
    lindex $strip_side [expr {$row - 1}]
}
proc unit_y  {row} { global unit_bottom; expr {$unit_bottom($row) + 3.09} }
proc plate_y {row} { expr {[unit_y $row] + ([side $row] eq "D" ? 0.73 : -0.73)} }
proc strip_y {row} { expr {[unit_y $row] + ([side $row] eq "D" ? -2.83 : 2.83)} }
proc unit_top    {row} { global unit_bottom; expr {$unit_bottom($row) + 6.18} }

set count 0
for {set row 1} {$row <= 6} {incr row} {
    foreach x $column_x {
        set turn [expr {[side $row] eq "D" ? 90 : 270}]
        device unit[incr count] cap_mim_m3_1 {w 4.32 l 4.32} $x [unit_y $row] $turn   ;# 40 fF unit
    }
}

# Dummies: top plate to strip, plates joined across the gaps, the right
# strip to the VSS margin line
foreach row {1 6} {
    set plate [plate_y $row]
    set strip [strip_y $row]
    foreach x $column_x {
        rect m4 [expr {$x - 0.3}] [expr {min($plate, $strip)}] [expr {$x + 0.3}] [expr {max($plate, $strip)}]
    }
    foreach {x1 x2} {6.16 7.74  12.26 13.84} {
        rect m3 $x1 [expr {[unit_y $row] - 1.0}] $x2 [expr {[unit_y $row] + 1.0}]
    }
    rect m4 18.3 [expr {$strip - 0.24}] [expr {$margin(VSS) - 0.1}] [expr {$strip + 0.24}]
}

# plate: merged across the strip gaps, bridged across the top-plate gap and
# across the column gaps of rows 2 and 5
foreach x {3.9 16.1} {
    rect m3 [expr {$x - 2.36}] [unit_top 2] [expr {$x + 2.36}] $unit_bottom(3)
    rect m3 [expr {$x - 2.36}] [unit_top 4] [expr {$x + 2.36}] $unit_bottom(5)
    rect m3 [expr {$x - 2.0}] [unit_top 3] [expr {$x - 1.0}] $unit_bottom(4)
}

# The column-gap bridges sit at the strip end of the unit, clear of the SUM
# bars over the top plates. Row 5 has no left bridge, because the TOP exit
# runs up that gap.
foreach {row x1 x2} {2 6.16 7.74  2 12.26 13.84  5 12.26 13.84} {
    set toward [expr {[side $row] eq "D" ? -1 : 1}]
    rect m3 $x1 [expr {[unit_y $row] + $toward * 2.09}] $x2 [expr {[unit_y $row] + $toward * 3.09}]
}

# bot and top of Cs1, apart in x so that they add no overlap to Cs1
rect m3 10.8 [unit_top 3] 12.0 $unit_bottom(4)
rect m4 8.6 [expr {[plate_y 3] + 1.865}] 9.8 [expr {[plate_y 4] - 1.865}]

# sum ladder: a bar over each outer column and across rows 2 and 5. The
# right bar stops at row 4, since row 5 is joined by its cross bar and each
# strip crossing adds about 0.6 fF of SUM to PLATE.
set sum_x {4.4 15.6}
set sum_low  66.6                   ;# row A track
set sum_high [expr {$frame(row_b) + 5.1}]   ;# row B track
rect m5 3.6 [expr {$sum_low - 0.8}] 5.2 [expr {$sum_high + 0.8}]
rect m5 14.8 [expr {[plate_y 2] - 0.8}] 16.4 [expr {[plate_y 4] + 0.8}]
foreach row {2 5} {
    rect m5 3.6 [expr {[plate_y $row] - 0.8}] 16.4 [expr {[plate_y $row] + 0.8}]
}

# a via from every Ci1 top plate up to the ladder, by row and x
foreach {row x} {2 4.4  2 10.0  2 15.6  3 4.4  3 15.6  4 4.4  4 15.6  5 4.4  5 10.0  5 15.6} {
    via via4 $x [plate_y $row]
}

# Matching strap: metal 5 on TOP over each Cs1 unit and its own strip. The
# ladder, S9 and the TOP exit add about 2.9 fF a unit to Ci1, against 2.3 fF
# a unit on Cs1 without the strap, which left a1 1.4 % low. The strap adds
# 1.1 fF to TOP and BOT, so that both see the same routing per unit.
foreach row {3 4} {
    set toward [expr {[side $row] eq "D" ? -1 : 1}]
    set edge   [expr {[side $row] eq "D" ? $unit_bottom($row) : [unit_top $row]}]
    via via4 10.0 [plate_y $row]
    rect m5 7.64 [expr {[plate_y $row] - $toward * 0.8}] 12.36 $edge
}

# exits in the column gaps: PLATE down from row 2's strip, TOP up from
# row 4's top plate, BOT up from row 4's strip
set gap(PLATE) 6.65
set gap(TOP)   7.25
set gap(BOT)   12.75
rect m4 6.1 [expr {[strip_y 2] - 0.24}] 6.8 [expr {[strip_y 2] + 0.24}]
rect m4 7.1 [expr {[plate_y 4] - 0.25}] 8.2 [expr {[plate_y 4] + 0.25}]
rect m4 12.2 [expr {[strip_y 4] - 0.24}] 12.9 [expr {[strip_y 4] + 0.24}]

# ----------------------------------------------------------------------------
# Row A: reset switches S9 S8 S7
# ----------------------------------------------------------------------------

set y $frame(row_a)
foreach {name x} {s9 9.0  s8 12.0  s7 15.0} { place tgate $name $x $y }
row_rails $y 0

# rstb, rst
jumper [expr {$y + 1.3}] 15.75 $control(RSTB)
jumper [expr {$y + 1.95}] 9.75 $control(RST) 12.75

# out: from the OTA's riser over the jumpers on metal 4, to S9 and S7
set out_y [expr {$y + 4.0}]
rect m3 16.25 $y 16.55 [expr {$y + 0.74}]
via via3 16.4 [expr {$y + 0.55}]
rect m4 16.235 [expr {$y + 0.385}] 16.565 [expr {$out_y + 0.165}]
via via3 16.4 $out_y
rect m3 8.58 [expr {$out_y - 0.15}] 16.56 [expr {$out_y + 0.15}]
foreach x {8.73 15.27} { via via2 $x $out_y }

# plate: from the array to S8 and S7
set plate_y [expr {$y + 5.0}]
rect m4 [expr {$gap(PLATE) - 0.15}] [expr {$plate_y - 0.165}] [expr {$gap(PLATE) + 0.15}] [expr {[strip_y 2] + 0.24}]
via via3 $gap(PLATE) $plate_y
rect m3 [expr {$gap(PLATE) - 0.16}] [expr {$plate_y - 0.15}] 14.88 [expr {$plate_y + 0.15}]
foreach x {11.73 14.73} { via via2 $x $plate_y }

# sum: from the ladder to S9 and down beside INN
via via4 [lindex $sum_x 0] $sum_low
via via3 [lindex $sum_x 0] $sum_low
rect m3 [expr {[lindex $sum_x 0] - 0.16}] [expr {$sum_low - 0.15}] 9.42 [expr {$sum_low + 0.15}]
via via2 9.27 $sum_low
rect m3 4.95 [expr {$y + 1.2}] 5.25 [expr {$sum_low + 0.15}]

# vcmo to S8
set vcmo_y [expr {$y + 7.5}]
via via3 $margin(VCMO) $vcmo_y
rect m3 [expr {$margin(VCMO) - 0.16}] [expr {$vcmo_y - 0.2}] 12.42 [expr {$vcmo_y + 0.2}]
via via2 12.27 $vcmo_y

# inn and inp (VCMI) from the OTA's risers
rect m3 3.85 $y 4.15 [expr {$y + 1.0}]
rect m3 3.05 $y 3.35 [expr {$y + 0.7}]
via via3 3.2 [expr {$y + 0.5}]
rect m4 0.2 [expr {$y + 0.335}] 3.365 [expr {$y + 0.665}]

# ----------------------------------------------------------------------------
# Row B: S2 S3 S4 S5 S6
# ----------------------------------------------------------------------------

set y $frame(row_b)
foreach {name x} {s2 3.05  s3 6.05  s4 9.05  s5 12.05  s6 15.05} { place tgate $name $x $y }
row_rails $y 0

# ph1, ph2, ph2d, d, db; S2's enable line is lengthened for the top level
rect m2 3.67 [expr {$y + 2.5}] 3.93 [expr {$y + 2.85}]
jumper [expr {$y + 2.6}] $control(PH1) 3.8
jumper [expr {$y + 1.95}] $control(PH2) 6.8
jumper [expr {$y + 1.3}] $control(PH2D) 9.8
jumper [expr {$y + 1.3}] 12.8 $control(D)
jumper [expr {$y + 1.95}] 15.8 $control(DB)

# top: the gap line to S2 and S3
set top_y [expr {$y + 3.6}]
rect m4 [expr {$gap(TOP) - 0.15}] [expr {[plate_y 4] - 0.25}] [expr {$gap(TOP) + 0.15}] [expr {$top_y + 0.165}]
via via3 $gap(TOP) $top_y
rect m3 2.63 [expr {$top_y - 0.15}] [expr {$gap(TOP) + 0.16}] [expr {$top_y + 0.15}]
foreach x {2.78 5.78} { via via2 $x $top_y }

# sum to S3
via via4 [lindex $sum_x 0] $sum_high
via via3 [lindex $sum_x 0] $sum_high
rect m3 [expr {[lindex $sum_x 0] - 0.16}] [expr {$sum_high - 0.15}] 6.47 [expr {$sum_high + 0.15}]
via via2 6.32 $sum_high

# bot: the gap line to S4 and on to the multiplexer
set bot_y   [expr {$y + 6.6}]
set mux_bot [expr {$frame(mux) + 4.45}]
rect m4 [expr {$gap(BOT) - 0.15}] [expr {[strip_y 4] - 0.24}] [expr {$gap(BOT) + 0.15}] [expr {$mux_bot + 0.165}]
via via3 $gap(BOT) $bot_y
rect m3 8.63 [expr {$bot_y - 0.15}] [expr {$gap(BOT) + 0.16}] [expr {$bot_y + 0.15}]
via via2 8.78 $bot_y
via via3 $gap(BOT) $mux_bot

# ref
set ref_y [expr {$y + 8.1}]
rect m3 9.17 [expr {$ref_y - 0.15}] 14.93 [expr {$ref_y + 0.15}]
foreach x {9.32 11.78 14.78} { via via2 $x $ref_y }

# vcmi to S2, vrefh to S5, vrefl to S6
set vcmi_y  [expr {$y + 9.6}]
set vrefh_y [expr {$y + 11.1}]
set vrefl_y [expr {$y + 12.6}]
via via3 $margin(VCMI) $vcmi_y
rect m3 [expr {$margin(VCMI) - 0.16}] [expr {$vcmi_y - 0.15}] 3.47 [expr {$vcmi_y + 0.15}]
via via2 3.32 $vcmi_y
rect m3 12.17 [expr {$vrefh_y - 0.15}] 13.61 [expr {$vrefh_y + 0.15}]
via via2 12.32 $vrefh_y
via via3 13.45 $vrefh_y
via via2 15.32 $vrefl_y
via via3 15.32 $vrefl_y
rect m3 15.07 [expr {$vrefl_y - 0.25}] 15.57 [expr {$vrefl_y + 0.25}]

# ----------------------------------------------------------------------------
# Input multiplexer, flipped, at the top
# ----------------------------------------------------------------------------

place input_mux input_mux 3.1 $frame(height) v
rect m1 0 [expr {$frame(height) - 0.48}] $frame(width) $frame(height)
rect nwell 0 [expr {$frame(row_b) + 5.6}] $frame(width) [expr {$frame(mux) + 9.35}]
rect m1 0 [expr {$frame(row_b) + 14.2}] $frame(width) [expr {$frame(mux) + 0.75}]

# ph1d and tsel onto the multiplexer's own jumpers
jumper [expr {$frame(mux) + 2.95}] $control(PH1D) 7.1
jumper [expr {$frame(mux) + 5.95}] $control(TSEL) 9.9

# Shared reference lines across the top, with drops to their users
set ref_line(VREFL) [expr {$frame(mux) + 12.65}]
set ref_line(VREFH) [expr {$frame(mux) + 13.3}]
set ref_line(VCMO)  [expr {$frame(mux) + 13.95}]
set ref_line(VCMI)  [expr {$frame(mux) + 14.6}]
foreach net {VREFL VREFH VCMO VCMI} {
    rect m3 0 [expr {$ref_line($net) - 0.175}] $frame(width) [expr {$ref_line($net) + 0.175}]
}
foreach {net x low} [list VCMI $margin(VCMI) [expr {$frame(row_a) + 0.335}] \
                          VCMO $margin(VCMO) [expr {$vcmo_y - 0.165}] \
                          VREFH 13.45 [expr {$vrefh_y - 0.165}] \
                          VREFL 15.32 [expr {$vrefl_y - 0.165}]] {
    set half [expr {$net eq "VCMO" ? 0.175 : 0.2}]
    rect m4 [expr {$x - $half}] $low [expr {$x + $half}] [expr {$ref_line($net) + 0.165}]
    via via3 $x $ref_line($net) 1
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
# VSS and VDD run down the right margin on metal 4 and drop to every rail.
# The multiplexer's VSS rail reaches row B's on metal 2 beside the cells.

rect m4 [expr {$margin(VSS) - 0.2}] [expr {$ota(vss) - 0.165}] [expr {$margin(VSS) + 0.2}] [expr {$frame(row_b) + 0.405}]
rect m4 [expr {$margin(VDD) - 0.2}] 0.345 [expr {$margin(VDD) + 0.2}] [expr {$frame(row_b) + 14.605}]
foreach y [list $ota(vss) [expr {$frame(row_a) + 0.24}] [expr {$frame(row_b) + 0.24}]] {
    supply_tie $margin(VSS) 17.25 $y
}
foreach y [list 0.51 [expr {$frame(row_a) + 14.44}] [expr {$frame(row_b) + 14.44}]] {
    supply_tie $margin(VDD) 16.75 $y
}
rect m2 17.15 [expr {$frame(row_b) + 0.24}] 17.35 [expr {$frame(height) - 0.24}]
via via1 17.25 [expr {$frame(height) - 0.24}]

# ----------------------------------------------------------------------------
# Control tracks
# ----------------------------------------------------------------------------

foreach {net x} [array get control] {
    rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $frame(height)
}

# ----------------------------------------------------------------------------
# Ports, in the order of the subcircuit
# ----------------------------------------------------------------------------

proc track_pin {net} {
    global control frame
    set x $control($net)
    pin $net m2 [expr {$x - 0.1}] [expr {$frame(height) - 1.0}] [expr {$x + 0.1}] [expr {$frame(height) - 0.5}]
}
proc ref_pin {net} {
    global ref_line
    pin $net m3 5.0 [expr {$ref_line($net) - 0.175}] 5.5 [expr {$ref_line($net) + 0.175}]
}

set top [expr {$frame(height) - 1.5}]
pin  COL   m2 2.65 $top 3.01 $frame(height)
pin  TBUS  m2 15.65 $top 16.01 $frame(height)
track_pin TSEL
ref_pin VREFH
ref_pin VREFL
ref_pin VCMI
ref_pin VCMO
pin  OUT   m2 9.87 0 10.13 0.4
pin  INN   m3 3.85 [expr {$frame(row_a) + 0.6}] 4.15 [expr {$frame(row_a) + 1.0}]
pin  SUM   m3 4.95 [expr {$frame(row_a) + 1.2}] 5.25 [expr {$frame(row_a) + 1.6}]
foreach net {PH1 PH1D PH2 PH2D D DB RST RSTB} { track_pin $net }
pin  IB    m2 13.16 0 13.42 0.4
pin  VDD   m1 2.0 0.27 3.0 0.75
pin  VSS   m1 2.0 [expr {$frame(height) - 0.48}] 3.0 $frame(height)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
gds write integrator1.gds
quit -noprompt
