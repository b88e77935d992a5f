# ============================================================================
# column.tcl  Layout of the assembled column channel
# ============================================================================
#
# The blocks are read from their own GDS, unchanged, and stacked in signal
# order: the guard band at the logic's edge, then bias, clockgen,
# comparator, integrator2 and integrator1 at the pixel array's edge. The
# metal-2 tracks of every block line up, so the phases, D, DB, RST, RSTB,
# TSEL, FORCE and the bias lines join by abutment. This script draws what
# crosses the blocks: the straps across the pitch, the spines that tie each
# block to them, IB1 past integrator2, and both INN to SUM joins.

units microns
snap internal
drc off

set here [file dirname [info script]]
source [file join $here draw.tcl]

set width 20.0

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
# Read-only GDS keeps each block exactly as it was signed off. Block heights
# come from the GDS, so a block redrawn within its budget still stacks.

gds readonly true
gds flatglob {}
foreach block {integrator1 integrator2 comparator clockgen bias} {
    gds read $block.gds
}

proc height_of {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    expr {$y2 - $y1}
}

# Centre y of a port label within its block
proc label_y {cell name} {
    load $cell
    select top cell
    box 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$y2 - $y1 < 0.1} {
        error "no label $name in $cell"
    }
    expr {($y1 + $y2) / 2.0}
}

set guard_height  4.0
set spacer_height 3.0

set y(bias)        $guard_height
set y(clockgen)    [expr {$y(bias) + [height_of bias]}]
set y(comparator)  [expr {$y(clockgen) + [height_of clockgen]}]
set y(spacer)      [expr {$y(comparator) + [height_of comparator]}]
set y(integrator2) [expr {$y(spacer) + $spacer_height}]
set y(integrator1) [expr {$y(integrator2) + [height_of integrator2]}]
set height         [expr {$y(integrator1) + [height_of integrator1]}]
puts "column heights: [array get y] top $height"

# supply and reference bars of the lower blocks, in column y
foreach {cell names} {bias {VDD VSS} clockgen {VDD VSS} comparator {VDD VSS INN}} {
    foreach name $names {
        set bar($cell,$name) [expr {$y($cell) + [label_y $cell $name]}]
    }
}

load channel
foreach block {bias clockgen comparator integrator2 integrator1} {
    place $block $block 0 $y($block)
}

proc vline {layer x y1 y2 {half 0.1}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}
proc hline {layer y x1 x2 {half 0.2}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Strap across the pitch on metal 5, edge to edge, so that the straps of
# abutted columns form one line along the row
proc strap {name y1 y2} {
    global width strap_y
    rect m5 0 $y1 $width $y2
    set strap_y($name) [list $y1 $y2]
}

# Net of a strap, whose name may carry the band it lies in
proc strap_net {name} {
    regsub {_(LOW|UP|MID|TOP)$} $name {} net
    return $net
}
proc strap_centre {name} {
    global strap_y
    lassign $strap_y($name) y1 y2
    expr {($y1 + $y2) / 2.0}
}

# ----------------------------------------------------------------------------
# Guard band
# ----------------------------------------------------------------------------
# A substrate tap on VSSA along the logic's edge and an n-well ring on VDDA
# above it collect the carriers that the logic injects before they reach
# the bias mirror.

set tap_y  0.9
set well_y 2.6
# The taps keep 0.32 um inside the side edges, as in the integrators, so
# that their implants keep half their spacing from a neighbour's.
rect psubdiff 0.32 [expr {$tap_y - 0.25}] [expr {$width - 0.32}] [expr {$tap_y + 0.25}]
rect li       0.36 [expr {$tap_y - 0.17}] [expr {$width - 0.36}] [expr {$tap_y + 0.17}]
rect psc      0.44 [expr {$tap_y - 0.085}] [expr {$width - 0.44}] [expr {$tap_y + 0.085}]
rect mcon     0.44 [expr {$tap_y - 0.085}] [expr {$width - 0.44}] [expr {$tap_y + 0.085}]
rect m1       0 [expr {$tap_y - 0.24}] $width [expr {$tap_y + 0.24}]

rect nwell    0 [expr {$well_y - 0.7}] $width [expr {$well_y + 0.7}]
rect nsubdiff 0.32 [expr {$well_y - 0.25}] [expr {$width - 0.32}] [expr {$well_y + 0.25}]
rect li       0.36 [expr {$well_y - 0.17}] [expr {$width - 0.36}] [expr {$well_y + 0.17}]
rect nsc      0.44 [expr {$well_y - 0.085}] [expr {$width - 0.44}] [expr {$well_y + 0.085}]
rect mcon     0.44 [expr {$well_y - 0.085}] [expr {$width - 0.44}] [expr {$well_y + 0.085}]
rect m1       0 [expr {$well_y - 0.24}] $width [expr {$well_y + 0.24}]

# ----------------------------------------------------------------------------
# Tracks through the guard band and the spacer
# ----------------------------------------------------------------------------

array set track_x {
    PH1  0.35   PH1D 0.85   PH2   1.35  PH2D 1.85  TSEL 2.35  CLK 2.85
    IB1  12.29  IB2  13.29  FORCE 17.65 RSTB 18.15 RST  18.65 DB  19.15
    D    19.65
}
foreach name {PH2 TSEL CLK FORCE RSTB RST D} {
    vline m2 $track_x($name) 0 $y(bias)
}
vline m2 10.0 0 $y(bias) 0.13

foreach name {PH1 PH1D PH2 PH2D TSEL IB2 RSTB RST DB D} {
    vline m2 $track_x($name) $y(spacer) $y(integrator2)
}
vline m2 10.0 $y(spacer) $y(integrator2) 0.13

# ----------------------------------------------------------------------------
# Lower straps and spines
# ----------------------------------------------------------------------------
# Three straps over the lower blocks. Metal-4 spines at fixed x join them to
# the metal-3 bars of every lower block and to the guard band, and carry
# VSSA and VDDA up into the spacer.

# The supplies carry a column's whole analog current, so they take the
# metal 5 that the lower blocks leave free.
set vcmo_low [expr {$bar(comparator,INN) - 1.6}]
set supply_split [expr {($vcmo_low - 1.6 - 0.3) / 2.0}]
strap VSSA 0.3 [expr {$supply_split - 0.8}]
strap VDDA [expr {$supply_split + 0.8}] [expr {$vcmo_low - 1.6}]
strap VCMO_LOW $vcmo_low [expr {$bar(comparator,INN) + 1.6}]

array set spine_x {VSSA 5.0 VDDA 7.0 VCMO 8.6}
vline m4 $spine_x(VSSA) [expr {$tap_y - 0.6}] [expr {$bar(comparator,VSS) + 0.6}] 0.4
vline m4 $spine_x(VDDA) [expr {$well_y - 0.6}] [expr {$y(integrator2) - 0.035}] 0.4
vline m4 $spine_x(VCMO) [expr {$bar(comparator,INN) - 0.6}] [expr {$bar(comparator,INN) + 0.6}] 0.4

foreach {net spine} {VSSA VSSA VDDA VDDA} {
    via via4 $spine_x($spine) [strap_centre $net]
}
foreach cell {bias clockgen comparator} {
    via via3 $spine_x(VSSA) $bar($cell,VSS)
    via via3 $spine_x(VDDA) $bar($cell,VDD)
}
via via3 $spine_x(VCMO) $bar(comparator,INN)

# guard band down to metal 1
foreach {spine y_rail} [list VSSA $tap_y VDDA $well_y] {
    set x $spine_x($spine)
    via via1 $x $y_rail
    via via2 $x $y_rail
    via via3 $x $y_rail
    rect m3 [expr {$x - 0.165}] [expr {$y_rail - 0.4}] [expr {$x + 0.165}] [expr {$y_rail + 0.4}]
}

# ----------------------------------------------------------------------------
# Spacer under integrator2
# ----------------------------------------------------------------------------
# integrator2's VDD rail lies 0.27 um above its lower edge. A metal-1 rail in
# the spacer joins it, and the VDDA spine drops onto that rail.

set rail_y [expr {$y(integrator2) - 0.2}]
rect m1 0 [expr {$rail_y - 0.3}] $width [expr {$y(integrator2) + 0.75}]
foreach type {via1 via2 via3} { via $type $spine_x(VDDA) $rail_y }
rect m3 [expr {$spine_x(VDDA) - 0.165}] [expr {$rail_y - 0.4}] [expr {$spine_x(VDDA) + 0.165}] [expr {$rail_y + 0.4}]

# IB1 leaves its track for a metal-4 lane at the right margin, which runs
# past integrator2, clear of its array.
set ib1_x    18.2
set ib1_y    [expr {$y(spacer) + 1.2}]
vline m2 $track_x(IB1) $y(spacer) [expr {$ib1_y + 0.2}]
via via2 $track_x(IB1) $ib1_y
via via3 $track_x(IB1) $ib1_y
rect m3 [expr {$track_x(IB1) - 0.165}] [expr {$ib1_y - 0.4}] [expr {$track_x(IB1) + 0.165}] [expr {$ib1_y + 0.4}]
hline m4 $ib1_y $track_x(IB1) $ib1_x 0.2



# ----------------------------------------------------------------------------
# Past integrator2
# ----------------------------------------------------------------------------

set top2 $y(integrator1)
vline m4 $ib1_x [expr {$ib1_y - 0.2}] [expr {$top2 + 0.2}] 0.2

# TSEL passes integrator2, which has no track of its own for it
vline m2 $track_x(TSEL) $y(integrator2) $top2

# VCMO climbs on metal 5 to the straps over OTA1.
set vcmo_x 7.8
via via4 $spine_x(VCMO) [expr {$bar(comparator,INN) + 0.0}]
vline m5 $vcmo_x [strap_centre VCMO_LOW] [expr {$top2 + 4.0}] 0.8

# IB1 into integrator1's IB pin (metal 2 at x 13.29 on its lower edge)
hline m4 $top2 $track_x(IB2) $ib1_x 0.2
via via3 $track_x(IB2) $top2
via via2 $track_x(IB2) [expr {$top2 + 0.2}]
rect m3 [expr {$track_x(IB2) - 0.2}] [expr {$top2 - 0.19}] [expr {$track_x(IB2) + 0.2}] [expr {$top2 + 0.45}]

# integrator2's VSS reaches the straps from its row A rail (metal 1 at
# 134.69 um), where a gap in its metal 2 leaves room for a via stack.
set vss2_x 6.9
set vss2_y [expr {$y(integrator2) + 134.69}]
foreach type {via1 via2 via3} { via $type $vss2_x $vss2_y }
rect m3 [expr {$vss2_x - 0.165}] [expr {$vss2_y - 0.4}] [expr {$vss2_x + 0.165}] [expr {$vss2_y + 0.4}]

# integrator2's INN and SUM, joined at its OTA's top
set inn2_y [expr {$y(integrator2) + 59.8}]
rect m3 3.85 [expr {$inn2_y - 0.2}] 5.765 [expr {$inn2_y + 0.2}]
via via3 5.6 [expr {$inn2_y + 0.1}]
rect m4 5.435 [expr {$inn2_y}] 5.765 [expr {$y(integrator2) + 60.35}]

# ----------------------------------------------------------------------------
# Integrator 1
# ----------------------------------------------------------------------------
# Its VDD rail and integrator2's top VDD rail face each other across the
# boundary and are joined on metal 1.

rect m1 0 [expr {$top2 - 0.75}] $width [expr {$top2 + 0.75}]

# INN and SUM, joined beside the pair
rect m3 3.85 [expr {$top2 + 60.7}] 5.25 [expr {$top2 + 61.3}]

# ----------------------------------------------------------------------------
# Straps over OTA1
# ----------------------------------------------------------------------------
# integrator2's references are metal-3 lines 2.0 to 4.4 um below the
# boundary. VCMO, VREFL and VREFH drop to theirs on metal-4 risers, which
# must stay below 27.5 um, where OTA1's compensation capacitor starts on
# metal 4. The DAC references carry nearly all of a column's reference
# current, so they take most of that height. VCMI, VDDA and VSSA reach
# their lines elsewhere and lie above.

array set line2_y {VREFH -2.25 VREFL -2.95 VCMO -3.65 VCMI -4.35}

strap VCMO     [expr {$top2 + 1.6}]  [expr {$top2 + 4.8}]
strap VREFL    [expr {$top2 + 6.4}]  [expr {$top2 + 13.6}]
strap VREFH    [expr {$top2 + 15.2}] [expr {$top2 + 22.4}]
strap VSSA_MID [expr {$top2 + 24.0}] [expr {$top2 + 27.2}]
strap VCMI     [expr {$top2 + 28.8}] [expr {$top2 + 32.0}]
strap VDDA_UP  [expr {$top2 + 33.6}] [expr {$top2 + 40.8}]
strap VSSA_UP  [expr {$top2 + 42.4}] [expr {$top2 + 57.0}]

foreach {net x} {VREFH 3.9 VREFL 5.5 VCMO 11.8} {
    set line [expr {$top2 + $line2_y($net)}]
    set tie  [strap_centre $net]
    vline m4 $x [expr {$line - 0.165}] [expr {$tie + 0.59}] 0.2
    via via3 $x $line
    via via4 $x $tie
}

# integrator2's VSS riser
set vss2_tie [strap_centre VSSA_MID]
vline m4 $vss2_x [expr {$vss2_y - 0.165}] [expr {$vss2_tie + 0.59}] 0.2
via via4 $vss2_x $vss2_tie

# integrator1's VDD and VSS margin lines on metal 4, the VSS one by a stub
# where that line begins
via via4 19.2 [strap_centre VDDA_UP]
set vss_tie [expr {$top2 + 55.4}]
rect m4 16.9 [expr {$vss_tie - 0.6}] 18.9 [expr {$vss_tie + 0.6}]
via via4 17.5 $vss_tie

# integrator1's VCMI margin line (metal 4 at x 0.2 to 0.6, from 60.34 um)
# comes down past its strap to integrator2's VCMI line. Its VCMO line
# can't, because the VCMI line's jog at 60.5 um spans the margin, so the
# top strap alone feeds it.
set vcmi_tie  [strap_centre VCMI]
set vcmi_line [expr {$top2 + $line2_y(VCMI)}]
rect m4 0.2 [expr {$vcmi_line - 0.165}] 0.6 [expr {$top2 + 60.5}]
via via3 0.4 $vcmi_line 1
via via4 0.82 $vcmi_tie  ;# keeps 0.8 um from the mirrored neighbour's via

# ----------------------------------------------------------------------------
# Straps at the top
# ----------------------------------------------------------------------------
# integrator1's references are metal-3 lines along its top edge. The
# straps fill the metal 5 between Ci1's ladder (to 122.3 um) and the top.
# VCMO's and VCMI's risers pass integrator1's metal 4 only above 136 um,
# so the DAC references take the lower, wider straps.

array set line1_y {VREFL 12.65 VREFH 13.3 VCMO 13.95 VCMI 14.6}
set mux_y [expr {$top2 + 116.4 + 14.95}]
strap VREFL_TOP [expr {$top2 + 124.0}] [expr {$top2 + 129.6}]
strap VREFH_TOP [expr {$top2 + 131.2}] [expr {$top2 + 136.8}]
strap VCMO_TOP  [expr {$top2 + 138.4}] [expr {$top2 + 140.0}]
strap VCMI_TOP  [expr {$top2 + 141.6}] [expr {$top2 + 143.2}]
foreach {net x} {VREFL 4.5 VREFH 6.5 VCMO 8.9 VCMI 11.0} {
    set line [expr {$mux_y + $line1_y($net)}]
    set tie  [strap_centre ${net}_TOP]
    vline m4 $x [expr {$tie - 0.59}] [expr {$line + 0.165}] 0.2
    via via3 $x $line 1
    via via4 $x $tie
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# COL and TBUS at the top, the pins toward the logic at the bottom, the
# straps at the left edge.

set top $height
pin COL   m2 2.65 [expr {$top - 0.5}] 3.01 $top
pin TBUS  m2 15.65 [expr {$top - 0.5}] 16.01 $top
foreach name {VREFH VREFL VCMI VCMO} {
    lassign $strap_y($name) y1 y2
    pin $name m5 0 $y1 1.6 $y2
    lassign $strap_y(${name}_TOP) y1 y2
    pin $name m5 0 $y1 1.6 $y2
}
lassign $strap_y(VCMO_LOW) y1 y2
pin VCMO m5 0 $y1 1.6 $y2
pin IBIAS m2 9.87 0 10.13 0.4
pin CLK   m2 [expr {$track_x(CLK) - 0.1}] 0 [expr {$track_x(CLK) + 0.1}] 0.4
foreach name {RST RSTB FORCE TSEL D PH2} {
    pin $name m2 [expr {$track_x($name) - 0.1}] 0 [expr {$track_x($name) + 0.1}] 0.4
}
foreach {name strap} {VDDA VDDA VDDA VDDA_UP VSSA VSSA VSSA VSSA_UP VSSA VSSA_MID} {
    lassign $strap_y($strap) y1 y2
    pin $name m5 0 $y1 1.6 $y2
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# The straps' geometry goes beside the GDS for the reference drop note.
set listing [open channel_straps.txt w]
puts $listing "# net strap layer length_um width_um, written by layout/column.tcl"
foreach name [lsort [array names strap_y]] {
    lassign $strap_y($name) y1 y2
    puts $listing [format "%-6s %-9s m5 %.2f %.2f" [strap_net $name] $name $width [expr {$y2 - $y1}]]
}
close $listing

# The LEF abstract shows the pins and hides the rest of each layer under
# obstructions, for placement in a row.
select top cell
gds write channel.gds
lef write channel.lef -hide
quit -noprompt
