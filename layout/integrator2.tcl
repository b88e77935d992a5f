# ============================================================================
# integrator2.tcl  Layout of the second integrator
# ============================================================================
#
# Keep any DRC command after the GDS write. Loading Magic's full DRC style
# changes the GDS output style, which then drops the RPM layer of RZ and
# turns it into a generic poly resistor for LVS.

units microns
snap internal
drc off

set here [file dirname [info script]]
foreach part {draw tgate ota} { source [file join $here $part.tcl] }

set width 20.0
array set track_x {
    PH1  0.35   PH1D 0.85   PH2 1.35   PH2D 1.85
    RSTB 18.15  RST  18.65  DB  19.15  D    19.65
}

# ----------------------------------------------------------------------------
# Switch rows
# ----------------------------------------------------------------------------
# Three rows of five 3 um slots between the control bands, A at the top and
# C next to the array. Row B is drawn upright and placed flipped, so that it
# shares VSS with row A and VDD with row C. Terminals that face each other
# across a shared rail are joined by straight metal-2 links, and those of
# one row by metal-3 jumpers. The left gap (x 2.6 to 3.7) carries VSS and
# VDD on metal 2 through every row.

# Jumper from a band track to the enable input of the switches at these
# origins; an input above y 2.5 gets a metal-2 extension
proc enable {track y args} {
    global track_x
    set far $track_x($track)
    set inputs {}
    foreach origin $args {
        set x [expr {$origin + 0.75}]
        if {$y > 2.5} { rect m2 [expr {$x - 0.13}] 2.5 [expr {$x + 0.13}] [expr {$y + 0.2}] }
        if {abs($x - $track_x($track)) > abs($far - $track_x($track))} { set far $x }
        lappend inputs $x
    }
    jumper $y $track_x($track) $far {*}$inputs
}

# Rails where no switch cell brings its own, since a contact may not
# overlap one of a subcell. At the side edges the taps keep 0.32 um inside,
# so that their implant keeps half its spacing from a mirrored neighbour's.
proc segment_rails {x1 x2} {
    global width
    set left  [expr {$x1 < 0.01 ? 0.32 : 0.18}]
    set right [expr {$x2 > $width - 0.01 ? 0.32 : 0.18}]
    rect nwell $x1 5.6 $x2 14.95
    foreach {y1 y2 tap contact} {0 0.48 psubdiff psc  14.2 14.68 nsubdiff nsc} {
        rect m1 $x1 $y1 $x2 $y2
        rect $tap [expr {$x1 + $left}] [expr {$y1 + 0.07}] [expr {$x2 - $right}] [expr {$y2 - 0.07}]
        rect li [expr {$x1 + $left + 0.04}] [expr {$y1 + 0.155}] [expr {$x2 - $right - 0.04}] [expr {$y2 - 0.155}]
        foreach layer [list $contact mcon] {
            rect $layer [expr {$x1 + $left + 0.12}] [expr {$y1 + 0.155}] [expr {$x2 - $right - 0.12}] [expr {$y2 - 0.155}]
        }
    }
}
proc row_rails {slots} {
    global width
    set x 0.0
    foreach slot [concat $slots [expr {$width + 1.0}]] {
        if {$slot - 1.0 > $x + 0.01} { segment_rails $x [expr {min($slot - 1.0, $width)}] }
        set x [expr {$slot + 2.0}]
    }
}

# row A: DAC references and the input switch, IN on S1A's A at x 10.0
load row_a
row_rails {4.27 7.27 10.27 13.27 16.27}
foreach {name slot} {sa1 4.27  sa2 7.27  s1a 10.27  sb1 13.27  sb2 16.27} {
    place tgate $name $slot 0
}
enable D    1.3  4.27 13.27
enable DB   1.95 7.27 16.27
enable RSTB 2.6  10.27

# early, late
jumper 4.0 4.0 7.54
jumper 4.0 13.0 16.54

# row B: bottom-plate switches of Cs2 and Cd2
load row_b
row_rails {4.27 10.27 13.27 16.27}
foreach {name slot} {sd1 4.27  s1b 10.27  sd2 13.27  s4 16.27} {
    place tgate $name $slot 0
}
enable PH1D 1.3  4.27 10.27
enable PH2D 1.95 13.27 16.27

# botd, vcmo, bot
jumper 4.0 4.54 13.54 9.0
jumper 4.0 15.0 16.54
jumper 5.0 10.0 16.0 11.45

# row C: top-plate and reset switches
load row_c
row_rails {4.27 7.27 10.27 13.27 16.27}
foreach {name slot} {s2 4.27  s3 7.27  s9 10.27  s7 13.27  s8 16.27} {
    place tgate $name $slot 0
}
enable PH1  1.3  4.27
enable PH2  1.95 7.27
enable RST  1.3  10.27 16.27
enable RSTB 1.95 13.27

# top and sum, each reaching its metal-4 line from the array
jumper 4.0 4.54 7.0
rect m3 7.0 3.85 7.88 4.15
jumper 5.0 7.54 10.0
rect m3 6.515 4.85 7.54 5.15

# out, plate
jumper 4.0 10.54 13.0
jumper 5.0 13.54 16.0

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# Seven rows of three 25 fF units, each turned so that its bottom-plate
# strip lies above it. Rows 6.4 um apart keep every MIM 1.35 um from the
# strip below it (capm.11), and column gaps of 1.815 um keep the edge
# columns 2.5 um inside the cell. Cs2 (s) and Cd2 (c) fill the centre
# column and Ci2 (i) the edge columns, all centred on the middle unit.

load capacitor_array
set plan {
    {d d d}
    {i s i}
    {i s i}
    {d c d}
    {i s i}
    {i s i}
    {d d d}
}
set unit_x     {4.395 10.0 15.605}
set unit_pitch 6.4
proc unit_y {row} {
    global unit_pitch
    expr {2.625 + (6 - $row) * $unit_pitch}
}
proc role {row column} {
    global plan
    lindex $plan $row $column
}

set count 0
for {set row 0} {$row < 7} {incr row} {
    foreach column {0 1 2} x $unit_x {
        set y [unit_y $row]
        device unit[incr count] cap_mim_m3_1 {w 3.39 l 3.39} $x $y 270   ;# one 25 fF unit for every capacitor
        if {[role $row $column] eq "d"} {
            rect m4 [expr {$x - 0.5}] [expr {$y + 0.7}] [expr {$x + 0.5}] [expr {$y + 2.2}]
        }
    }
}

# dummy rows joined on their bottom plates
foreach row {0 6} {
    set y [unit_y $row]
    rect m3 6.2 [expr {$y - 0.5}] 8.2 [expr {$y + 0.5}]
    rect m3 11.8 [expr {$y - 0.5}] 13.8 [expr {$y + 0.5}]
}

# Top plates reach four metal-4 lines in the column gaps, SUM beside the
# edge columns and TOP beside the centre column, so no tab crosses a line.
set sum_line {6.68 13.32}
set top_line {7.715 12.285}
for {set row 1} {$row < 6} {incr row} {
    set y [unit_y $row]
    set tab1 [expr {$y - 0.98}]
    set tab2 [expr {$y - 0.48}]
    if {[role $row 0] eq "i"} {
        rect m4 5.8 $tab1 6.83 $tab2
        rect m4 13.17 $tab1 14.2 $tab2
    }
    rect m4 7.565 $tab1 9.1 $tab2
    rect m4 10.9 $tab1 12.435 $tab2
}

# ============================================================================
# Integrator
# ============================================================================
# OTA at the bottom, the array above it and the switch rows at the top.

load integrator2
set ota_top   $ota(height)
set array_y   [expr {$ota_top + 1.9}]
set array_top [expr {$array_y + 6 * $unit_pitch + 5.25}]
set rows_y    [expr {$array_top + 0.5}]
set height    [expr {$rows_y + 43.35}]

place ota ota 0 0
place capacitor_array capacitor_array 0 $array_y
place row_c row_c 0 $rows_y
place row_b row_b 0 [expr {$rows_y + 28.88}] v
place row_a row_a 0 [expr {$rows_y + 28.40}]

proc row_c_y {y} { global rows_y; expr {$rows_y + $y} }
proc row_b_y {y} { global rows_y; expr {$rows_y + 28.88 - $y} }
proc row_a_y {y} { global rows_y; expr {$rows_y + 28.40 + $y} }
proc unit_top {row y} { global array_y; expr {$array_y + [unit_y $row] + $y} }
proc vline {layer x y1 y2 {half 0.13}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# control tracks, full height
foreach {name x} [array get track_x] {
    vline m2 $x 0 $height 0.1
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
# VSS reaches the OTA's rail at the left of its metal 2. VDD crosses under
# the array on metal 1 and drops at the right onto the strap that ties the
# upper pair row's dummy to VDD, below the OTA's VSS rail.
set vss_x 2.76
set vdd_x 3.18
vline m2 $vss_x [expr {$ota(vss) - 0.2}] [row_a_y 0.48]
via via1 $vss_x $ota(vss)
foreach y [list [row_c_y 0.24] [row_a_y 0.24]] { via via1 $vss_x $y }

set vdd_y [expr {$ota_top + 1.2}]
vline m2 $vdd_x [expr {$vdd_y - 0.2}] [row_a_y 14.68]
foreach y [list [row_c_y 14.44] [row_a_y 14.44]] { via via1 $vdd_x $y }
via via1 $vdd_x $vdd_y
via via1 17.1 $vdd_y
rect m1 $vdd_x [expr {$vdd_y - 0.15}] 17.1 [expr {$vdd_y + 0.15}]
set vdd_strap [lindex $pair(rows) 1]
vline m2 17.1 [expr {$vdd_strap - 0.2}] [expr {$vdd_y + 0.2}]
via via1 17.1 $vdd_strap

# ----------------------------------------------------------------------------
# Row links
# ----------------------------------------------------------------------------
foreach x {4.0 10.54 13.0} { vline m2 $x [row_b_y 1.6] [row_a_y 1.6] 0.18 }
vline m2 16.54 [row_c_y 13.2] [row_b_y 13.2] 0.18

# ----------------------------------------------------------------------------
# Shared lines and input at the top
# ----------------------------------------------------------------------------
array set line_y [list VCMI [row_a_y 10.6] VCMO [row_a_y 11.3] VREFL [row_a_y 12.0] VREFH [row_a_y 12.7]]
foreach name {VCMI VCMO VREFL VREFH} {
    rect m3 0 [expr {$line_y($name) - 0.2}] $width [expr {$line_y($name) + 0.2}]
}
foreach x {4.54 16.0} { via via2 $x $line_y(VREFL) }
foreach x {7.0 13.54} { via via2 $x $line_y(VREFH) }

# VCMO down a row-A gap to row B, where it joins S4 and, by the link, S8
vline m2 15.0 [row_b_y 4.2] [expr {$line_y(VCMO) + 0.2}]
via via2 15.0 $line_y(VCMO)

# VCMI on metal 4 over the left gap down to S2 in row C, then under the
# array to the OTA's INP riser
via via3 3.0 $line_y(VCMI)
vline m4 3.0 [row_c_y 11.835] [expr {$line_y(VCMI) + 0.165}] 0.165
rect m3 2.835 [row_c_y 11.835] 4.0 [row_c_y 12.165]
via via3 3.0 [row_c_y 12.0]
via via2 4.0 [row_c_y 12.0]
set jog_y [expr {$ota_top + 0.5}]
vline m2 4.0 [expr {$jog_y - 0.2}] [row_c_y 2.0] 0.18
via via2 4.0 $jog_y
rect m3 3.05 $ota_top 3.35 [expr {$jog_y + 0.165}]
rect m3 3.05 [expr {$jog_y - 0.165}] 4.165 [expr {$jog_y + 0.165}]

# IN from the top edge into S1A
vline m2 10.0 [row_a_y 13.0] $height 0.18

# ----------------------------------------------------------------------------
# Array to rows
# ----------------------------------------------------------------------------
# Bottom plates reach metal 2 by a via in their strip, clear of the MIM.
proc strip_via {x row} {
    via via2 $x [unit_top $row 1.6]
}

# BOT of the centre column and BOTD of the centre unit up to row B
foreach row {1 2 4 5} { strip_via 11.45 $row }
vline m2 11.45 [unit_top 5 1.4] [row_b_y 4.8]
strip_via 9.0 3
vline m2 9.0 [unit_top 3 1.4] [row_b_y 3.8]

# PLATE of both edge columns, joined on metal 1 under the top dummy row,
# into S8 from below
foreach row {1 2 4 5} {
    strip_via 5.2 $row
    strip_via 16.0 $row
}
set plate_y [unit_top 0 0]
vline m2 5.2 [unit_top 5 1.4] [expr {$plate_y + 0.2}]
vline m2 16.0 [unit_top 5 1.4] [row_c_y 2.0] 0.18
via via1 5.2 $plate_y
via via1 16.0 $plate_y
rect m1 5.07 [expr {$plate_y - 0.15}] 16.13 [expr {$plate_y + 0.15}]

# dummies to VSS
foreach row {0 3 6} { strip_via $vss_x $row }
set dummy_y [unit_top 3 1.6]
strip_via 17.0 3
via via1 17.0 $dummy_y
via via1 $vss_x $dummy_y
rect m1 $vss_x [expr {$dummy_y - 0.15}] 17.0 [expr {$dummy_y + 0.15}]

# SUM and TOP lines of the gaps: TOP joined above the array and SUM below
# it, where it leaves for the SUM port beside INN
set tab_low    [unit_top 5 -0.98]
set top_join   [expr {$array_top + 0.45}]
set sum_join   [expr {$array_y - 0.1}]
set sum_port_y [expr {$ota_top + 0.45}]
vline m4 [lindex $sum_line 0] [expr {$sum_port_y - 0.15}] [expr {[row_c_y 5.0] + 0.165}] 0.15
vline m4 [lindex $sum_line 1] [expr {$sum_join - 0.15}] [unit_top 1 -0.48] 0.15
vline m4 [lindex $top_line 0] $tab_low [expr {[row_c_y 4.0] + 0.165}] 0.15
vline m4 [lindex $top_line 1] $tab_low [expr {$top_join + 0.15}] 0.15
rect m4 7.565 [expr {$top_join - 0.15}] 12.435 [expr {$top_join + 0.15}]
rect m4 6.53 [expr {$sum_join - 0.15}] 13.47 [expr {$sum_join + 0.15}]
rect m4 5.4 [expr {$sum_port_y - 0.15}] 6.83 [expr {$sum_port_y + 0.15}]
via via3 [lindex $sum_line 0] [row_c_y 5.0]
via via3 [lindex $top_line 0] [row_c_y 4.0]

# OUT from the OTA's riser to S9 from below
vline m2 10.54 [expr {$jog_y - 0.2}] [row_c_y 2.0] 0.18
via via2 10.54 $jog_y
rect m3 10.375 [expr {$jog_y - 0.165}] 16.55 [expr {$jog_y + 0.165}]
rect m3 16.25 $ota_top 16.55 [expr {$jog_y + 0.165}]

# ----------------------------------------------------------------------------
# Ports, in the order of the subcircuit
# ----------------------------------------------------------------------------

pin IN    m2 9.82 [expr {$height - 0.4}] 10.18 $height
foreach name {VREFH VREFL VCMI VCMO} {
    pin $name m3 10.6 [expr {$line_y($name) - 0.2}] 11.0 [expr {$line_y($name) + 0.2}]
}
pin OUT   m2 9.87 0 10.13 0.4
pin INN   m3 3.85 [expr {$ota_top - 0.4}] 4.15 $ota_top
pin SUM   m4 5.4 [expr {$sum_port_y - 0.15}] 5.8 [expr {$sum_port_y + 0.15}]
foreach name {PH1 PH1D PH2 PH2D D DB RST RSTB} {
    set x $track_x($name)
    pin $name m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.4
}
pin IB    m2 13.16 0 13.42 0.4
pin VDD   m1 6.0 0.27 6.4 0.75
pin VSS   m1 6.0 [row_c_y 0] 6.4 [row_c_y 0.48]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
gds write integrator2.gds
quit -noprompt
