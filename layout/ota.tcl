# ============================================================================
# ota.tcl  Two-stage Miller OTA at the 20 um column pitch
# ============================================================================

# The cell spans x 0 to 20 with its origin at the lower left. From the
# bottom up it holds the VDD rail, the PMOS mirror, the input pair, the VSS
# rail, the NMOS row and RZ. CC lies over the upper mirror rows. Metal 2
# stays between x 2.6 and 17.4, clear of the column's control tracks.

load ota

# ----------------------------------------------------------------------------
# Frame and shared shapes
# ----------------------------------------------------------------------------

set ota(width)  20.0
set ota(height) 60.0
set ota(well)   53.4                ;# top of the n-well
set ota(vss)    53.97               ;# centre of the VSS rail

# Tap strip with its contacts. Taps keep 0.32 um from the side edges, so
# that their implant keeps half its spacing from the neighbour's and the
# n-well still encloses an n-tap.
proc tap_strip {type x1 y1 x2 y2} {
    set contact [expr {$type eq "nsubdiff" ? "nsc" : "psc"}]
    rect $type $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set cy1 [expr {($y1 + $y2) / 2.0 - 0.085}]
        set cy2 [expr {$cy1 + 0.17}]
        rect li      [expr {$x1 + 0.04}] $cy1 [expr {$x2 - 0.04}] $cy2
        rect $contact [expr {$x1 + 0.12}] $cy1 [expr {$x2 - 0.12}] $cy2
        rect mcon    [expr {$x1 + 0.12}] $cy1 [expr {$x2 - 0.12}] $cy2
    } else {
        set cx1 [expr {($x1 + $x2) / 2.0 - 0.085}]
        set cx2 [expr {$cx1 + 0.17}]
        rect li      $cx1 [expr {$y1 + 0.04}] $cx2 [expr {$y2 - 0.04}]
        rect $contact $cx1 [expr {$y1 + 0.12}] $cx2 [expr {$y2 - 0.12}]
        rect mcon    $cx1 [expr {$y1 + 0.12}] $cx2 [expr {$y2 - 0.12}]
    }
}

# Diffusion stripe contact: mcon on the stripe's li and a via1 pad at y
proc stripe_via {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via via1 $x $y
}

# mcon over a whole stripe, under a metal-1 line of the given half-width
proc stripe_metal {x y1 y2 {half 0.145}} {
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect m1   [expr {$x - $half}] [expr {$y1 - 0.06}] [expr {$x + $half}] [expr {$y2 + 0.06}]
}

# well, VDD rail and well taps at both sides
rect nwell 0 0 $ota(width) $ota(well)
rect m1 0 0.27 $ota(width) 0.75
tap_strip nsubdiff 0.32 0.34 19.68 0.68
foreach {x1 x2} {0.32 1.2  18.64 19.68} {
    tap_strip nsubdiff $x1 0.34 $x2 53.0
    rect m1 [expr {$x1 - 0.07}] 0.27 [expr {$x2 + 0.07}] 53.0
}

# VSS rail and substrate taps between the n-well and the NMOS row
rect m1 0 [expr {$ota(vss) - 0.24}] $ota(width) [expr {$ota(vss) + 0.24}]
tap_strip psubdiff 0.32 [expr {$ota(vss) - 0.17}] 19.68 [expr {$ota(vss) + 0.17}]

# ----------------------------------------------------------------------------
# PMOS mirror
# ----------------------------------------------------------------------------
# Nine rows of 4 um fingers, one diffusion a row, with the poly of each
# finger column running through the rows. Stripes a0 a2 a4 are VDD, a1 and
# a3 the drains of two-finger units and a5 the drain of the end finger.
# Rows 2, 5 and 8 are M5 (TAIL), the others M7 (OUT). The end finger is M0
# (IB) in rows 2 to 4 and 6 to 8, so every device has its centroid on row 5.
# Row 5 has no end finger and rows 1 and 9 end in a dummy, whose gate is cut
# from the column and tied to VDD.

set mirror_row  {pfet_01v8_lvt {w 4 l 3 nf 5 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}}   ;# 4 um fingers of M0, M5, M7, L 3 for match
set mirror_four {pfet_01v8_lvt {w 4 l 3 nf 4 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}}   ;# row 5, no end finger
set mirror(pitch) 4.3
set mirror(base)  3.4               ;# centre of row 1
set mirror(tail)  {2 5 8}
set mirror(dummy) {1 9}

# The gaps next to rows 1, 5 and 9 are 0.5 um instead of 0.3 um, to cut
# the end-finger column at the dummies and to hold the poly bridges from the
# M0 column to the others.
proc mirror_y {row} {
    global mirror
    set y [expr {$mirror(base) + ($row - 1) * $mirror(pitch)}]
    foreach wide {2 5 6 9} { if {$row >= $wide} { set y [expr {$y + 0.2}] } }
    return $y
}
proc mirror_stripe {index} { expr {10.0 + ($index - 2.5) * 3.29} }
proc mirror_gate {index} { expr {10.0 + ($index - 2) * 3.29} }
set end_x  [mirror_stripe 5]
set top_y  [expr {[mirror_y 9] + 2.0}]

for {set row 1} {$row <= 9} {incr row} {
    set y [mirror_y $row]
    if {$row == 5} {
        device mirror$row {*}$mirror_four [expr {10.0 - 3.29 / 2.0}] $y
    } else {
        device mirror$row {*}$mirror_row 10.0 $y
    }

    # vdd stripes
    foreach index {0 2 4} {
        set x [mirror_stripe $index]
        rect mcon [expr {$x - 0.085}] [expr {$y - 1.9}] [expr {$x + 0.085}] [expr {$y + 1.9}]
    }

    # unit drains on one metal-2 strip, down to the TAIL or OUT line
    foreach index {1 3} { stripe_via [mirror_stripe $index] $y }
    rect m2 [expr {[mirror_stripe 1] - 0.13}] [expr {$y - 0.16}] [expr {[mirror_stripe 3] + 0.13}] [expr {$y + 0.16}]
    if {$row in $mirror(tail)} {
        via via1 6.92 $y
    } else {
        via via1 10.0 $y
    }

    # end finger: M0 drain on the IB line, or the dummy's drain on VDD
    if {$row in $mirror(dummy)} {
        rect li [mirror_stripe 4] [expr {$y + 1.2}] [expr {$end_x + 0.085}] [expr {$y + 1.4}]
    } elseif {$row != 5} {
        rect mcon [expr {$end_x - 0.085}] [expr {$y - 1.9}] [expr {$end_x + 0.085}] [expr {$y + 1.9}]
    }
}

# poly across the gaps; the end-finger column skips the dummies and passes
# row 5 clear of its diffusion
for {set row 1} {$row < 9} {incr row} {
    set y1 [expr {[mirror_y $row] + 2.0}]
    set y2 [expr {[mirror_y [expr {$row + 1}]] - 2.0}]
    for {set finger 0} {$finger < 4} {incr finger} {
        set x [mirror_gate $finger]
        rect poly [expr {$x - 1.5}] $y1 [expr {$x + 1.5}] $y2
    }
    if {$row == 4} { set y2 [expr {$y2 - 0.1}] }
    if {$row == 5} { set y1 [expr {$y1 + 0.1}] }
    if {$row in {2 3 4 5 6 7}} {
        rect poly [expr {[mirror_gate 4] - 1.5}] $y1 [expr {[mirror_gate 4] + 1.5}] $y2
    }
}
rect poly 15.2 [expr {[mirror_y 4] + 2.0}] 18.08 [expr {[mirror_y 6] - 2.0}]

# M0 column to the rest through bridges in the 0.5 um gaps, and to the IB
# line by a contact in row 5's empty end
foreach row {4 5} {
    set y [expr {[mirror_y $row] + 2.25}]
    rect poly 14.7 [expr {$y - 0.1}] 15.1 [expr {$y + 0.1}]
}
set y5 [mirror_y 5]
rect polycont 15.9 [expr {$y5 - 0.085}] 18.0 [expr {$y5 + 0.085}]
rect li 15.82 [expr {$y5 - 0.085}] 18.31 [expr {$y5 + 0.085}]
rect mcon [expr {$end_x - 0.085}] [expr {$y5 - 0.085}] [expr {$end_x + 0.085}] [expr {$y5 + 0.085}]

# Gate bar below row 1, contacted under finger 4 for the IB lead
set bar_y [expr {[mirror_y 1] - 2.32}]
for {set finger 0} {$finger < 4} {incr finger} {
    set x [mirror_gate $finger]
    rect poly [expr {$x - 1.5}] [expr {$bar_y + 0.245}] [expr {$x + 1.5}] [expr {$bar_y + 0.32}]
}
rect poly 1.92 [expr {$bar_y - 0.165}] 14.79 [expr {$bar_y + 0.245}]
rect polycont 12.1 [expr {$bar_y - 0.085}] 14.5 [expr {$bar_y + 0.085}]
rect li 12.02 [expr {$bar_y - 0.085}] 14.58 [expr {$bar_y + 0.085}]
rect mcon 13.205 [expr {$bar_y - 0.085}] 13.375 [expr {$bar_y + 0.085}]
via via1 13.29 $bar_y

# dummy gates: a contact beyond each end row, tied on li to stripe a5,
# which the row ties to VDD
foreach {row side} {1 -1  9 1} {
    set edge [expr {[mirror_y $row] + 2.0 * $side}]
    set pad  [expr {$edge + 0.32 * $side}]
    rect poly 15.08 $edge 18.08 [expr {$edge + 0.13 * $side}]
    rect poly 16.82 $edge 17.98 [expr {$edge + 0.485 * $side}]
    rect polycont 16.9 [expr {$pad - 0.085}] 17.9 [expr {$pad + 0.085}]
    rect li 16.82 [expr {$pad - 0.085}] [expr {$end_x + 0.085}] [expr {$pad + 0.085}]
    rect li [expr {$end_x - 0.085}] [expr {min($edge, $pad)}] [expr {$end_x + 0.085}] [expr {max($edge, $pad)}]
}

# vdd columns from the rail
foreach index {0 2 4} {
    set x [mirror_stripe $index]
    rect m1 [expr {$x - 0.145}] 0.27 [expr {$x + 0.145}] [expr {$top_y - 0.04}]
}

# ib line over the end-finger drains
rect m1 [expr {$end_x - 0.145}] [expr {[mirror_y 2] - 1.96}] [expr {$end_x + 0.145}] [expr {[mirror_y 8] + 1.96}]

# OUT line over the middle finger, TAIL line over the second (it runs on
# over the pair's first TAIL stripes)
rect m1 9.85 [expr {$bar_y - 0.16}] 10.15 [expr {[mirror_y 9] + 0.16}]
via via1 10.0 $bar_y
rect m1 6.77 [expr {[mirror_y 2] - 0.16}] 7.07 52.76

# ----------------------------------------------------------------------------
# Miller capacitor
# ----------------------------------------------------------------------------
# CC lies over rows 7 to 9 with its bottom plate (OUT) on metal 3 and its
# contact strip at the left. Only metal 1 and metal 2 of the mirror run under
# it, and OUT reaches the plate through a via below the MIM.

set cc_y 33.75
device cc cap_mim_m3_1 {w 11.5 l 11.5} 10.0 $cc_y 180                   ;# 270 fF Miller capacitor
via via1 10.0 27.7
via via2 10.0 27.7
rect m3 9.835 27.535 10.165 27.9

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
# Two rows of six 5 um fingers on one diffusion each, a b b a a b over
# b a a b b a (a is M1, b is M2), a dummy at each row end. TAIL stripes
# alternate with drains, so each device has three fingers facing each way.
# Within a row D1, TAIL and X run on metal 2 in that order from the INN gate
# bar down to the INP gate bar.

set pair_row   {pfet_01v8_lvt {w 5 l 1.25 nf 6 guard 0 viasrc 0 viadrn 0 viagate 0}}   ;# M1 and M2, 30 / 1.25 each
set pair_dummy {pfet_01v8_lvt {w 5 l 1.25 nf 1 guard 0}}                                ;# one finger of the pair
set pair(rows)   {44.0 50.3}
set pair(order)  {{a b b a a b} {b a a b b a}}
set pair(stripe) {{D1 TAIL X TAIL D1 TAIL X} {X TAIL D1 TAIL X TAIL D1}}
array set pair_track {D1 1.4 TAIL 0.0 X -1.4}
proc pair_stripe {index} { expr {10.0 + ($index - 3) * 1.54} }
proc pair_gate {index} { expr {10.0 + ($index - 2.5) * 1.54} }
set riser(INP)  3.2
set riser(INN)  4.0
set riser(D1)   5.38
set riser(X)    8.46
set riser(OUT)  16.4
set riser(CZ)   15.65

set count 0
foreach y $pair(rows) order $pair(order) stripes $pair(stripe) {
    incr count
    device pair$count {*}$pair_row 10.0 $y

    # stripes onto their tracks; the first TAIL stripe lies on the TAIL line
    set ends(D1) {}
    set ends(X)  {}
    set index 0
    foreach net $stripes {
        set x [pair_stripe $index]
        stripe_via $x [expr {$y + $pair_track($net)}]
        if {$net ne "TAIL"} { lappend ends($net) $x }
        incr index
    }
    rect mcon 6.835 [expr {$y - 2.4}] 7.005 [expr {$y + 2.4}]
    foreach net {D1 X} {
        set xs [lsort -real [concat $ends($net) $riser($net)]]
        set ty [expr {$y + $pair_track($net)}]
        rect m2 [expr {[lindex $xs 0] - 0.13}] [expr {$ty - 0.16}] [expr {[lindex $xs end] + 0.13}] [expr {$ty + 0.16}]
    }
    rect m2 6.79 [expr {$y - 0.16}] 13.21 [expr {$y + 0.16}]

    # gates: a to INN at the top, b to INP at the bottom
    set inn_y [expr {$y + 2.82}]
    set inp_y [expr {$y - 2.82}]
    set index 0
    set last(a) 0
    set last(b) 0
    foreach side $order {
        set x [pair_gate $index]
        stripe_via $x [expr {$side eq "a" ? $inn_y : $inp_y}]
        set last($side) $x
        incr index
    }
    rect m2 [expr {$riser(INN) - 0.14}] [expr {$inn_y - 0.16}] [expr {$last(a) + 0.13}] [expr {$inn_y + 0.16}]
    rect m2 [expr {$riser(INP) - 0.15}] [expr {$inp_y - 0.16}] [expr {$last(b) + 0.13}] [expr {$inp_y + 0.16}]
    via via2 $riser(INN) $inn_y

    # dummies, every terminal on the side taps' VDD
    foreach {x x1 x2} {4.05 1.15 4.95  15.95 15.05 18.69} {
        device pair_dummy[incr count] {*}$pair_dummy $x $y
        rect m1 [expr {$x - 0.9}] [expr {$y - 2.95}] [expr {$x + 0.9}] [expr {$y + 2.5}]
        rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    }
}

# inp joins its two gate bars on metal 2 and leaves on metal 3
set inp_low  [expr {[lindex $pair(rows) 0] - 2.82}]
set inp_high [expr {[lindex $pair(rows) 1] - 2.82}]
rect m2 [expr {$riser(INP) - 0.15}] [expr {$inp_low - 0.16}] [expr {$riser(INP) + 0.15}] [expr {$inp_high + 0.16}]
via via2 $riser(INP) $inp_high
rect m3 [expr {$riser(INP) - 0.15}] [expr {$inp_high - 0.165}] [expr {$riser(INP) + 0.15}] $ota(height)

# inn
set inn_low [expr {[lindex $pair(rows) 0] + 2.82}]
rect m3 [expr {$riser(INN) - 0.15}] [expr {$inn_low - 0.165}] [expr {$riser(INN) + 0.15}] $ota(height)

# d1 and x rise on metal 3 to the NMOS row
set nmos_gate 56.715
foreach net {D1 X} {
    set y0 [expr {[lindex $pair(rows) 0] + $pair_track($net)}]
    rect m3 [expr {$riser($net) - 0.15}] [expr {$y0 - 0.165}] [expr {$riser($net) + 0.15}] [expr {$nmos_gate + 0.165}]
    foreach y $pair(rows) { via via2 $riser($net) [expr {$y + $pair_track($net)}] }
}

# ----------------------------------------------------------------------------
# NMOS row
# ----------------------------------------------------------------------------
# M3 and M4 share their source (VSS between D1 and X) between two dummies,
# then M6. Gate contacts are at the top. X crosses the right dummy on
# metal 2 to M6's gate bar.

set nmos_y     55.44               ;# centre of the NMOS diffusion
set rz_y       58.4
set nmos_pair  {nfet_01v8_lvt {w 2 l 1 nf 2 guard 0 botc 0 viasrc 0 viadrn 0 viagate 0}}   ;# M3, M4 as single 2 um fingers, so the model bin holds
set nmos_dummy {nfet_01v8_lvt {w 2 l 1 nf 1 guard 0 botc 0}}                                 ;# one finger of M3
set nmos_m6    {nfet_01v8_lvt {w 2 l 1 nf 4 guard 0 botc 0 viasrc 0 viadrn 0}}              ;# M6, 8 / 1 in four fingers

# The generator centres a device with one gate contact on its poly, so each
# is placed 0.155 um high to put its diffusion on nmos_y.
device m34 {*}$nmos_pair 6.67 [expr {$nmos_y + 0.155}]
device nmos_dummy1 {*}$nmos_dummy 4.175 [expr {$nmos_y + 0.155}]
device nmos_dummy2 {*}$nmos_dummy 9.165 [expr {$nmos_y + 0.155}]
device m6 {*}$nmos_m6 12.95 [expr {$nmos_y + 0.155}]

# sources and dummies down to the VSS rail
set rail_top [expr {$ota(vss) + 0.24}]
foreach x {3.53 4.82 6.67 8.52 9.81 10.37 12.95 15.53} {
    rect m1 [expr {$x - 0.145}] [expr {$rail_top - 0.1}] [expr {$x + 0.145}] [expr {$nmos_y + 0.9}]
}
foreach x {6.67 10.37 12.95 15.53} {
    rect mcon [expr {$x - 0.085}] [expr {$nmos_y - 0.84}] [expr {$x + 0.085}] [expr {$nmos_y + 0.84}]
}
foreach {stripe gate} {3.53 4.175  8.52 9.165} {
    rect m1 [expr {$stripe - 0.145}] [expr {$nmos_y + 0.7}] [expr {$gate - 0.2}] [expr {$nmos_gate + 0.115}]
}

# d1: M3 drain and the shared gate
stripe_metal 5.38 [expr {$nmos_y - 0.84}] [expr {$nmos_y + 0.84}]
rect li 5.525 [expr {$nmos_gate - 0.085}] 7.815 [expr {$nmos_gate + 0.085}]
rect mcon 5.615 [expr {$nmos_gate - 0.085}] 5.785 [expr {$nmos_gate + 0.085}]
rect m1 5.235 [expr {$nmos_y}] 5.525 [expr {$nmos_gate + 0.16}]
rect m1 5.235 [expr {$nmos_gate - 0.16}] 5.83 [expr {$nmos_gate + 0.16}]
via via1 $riser(D1) $nmos_gate
via via2 $riser(D1) $nmos_gate

# x: M4 drain, over the dummy to M6's gates, up to RZ
stripe_metal 7.96 [expr {$nmos_y - 0.84}] [expr {$nmos_y + 0.84}]
rect m1 7.815 $nmos_y 8.105 [expr {$nmos_gate + 0.16}]
via via1 7.96 $nmos_gate
rect m2 7.83 [expr {$nmos_gate - 0.16}] 10.73 [expr {$nmos_gate + 0.16}]
via via2 $riser(X) $nmos_gate
via via1 10.6 $nmos_gate
rect m1 10.47 [expr {$nmos_gate - 0.115}] 15.2 [expr {$nmos_gate + 0.115}]
rect m1 14.9 [expr {$nmos_gate - 0.115}] 15.2 [expr {$rz_y - 0.29}]

# out: M6 drains to the OUT riser
foreach x {11.66 14.24} { stripe_via $x $nmos_y }
rect m2 11.53 [expr {$nmos_y - 0.16}] [expr {$riser(OUT) + 0.14}] [expr {$nmos_y + 0.16}]
via via2 $riser(OUT) $nmos_y
rect m3 [expr {$riser(OUT) - 0.15}] [expr {$cc_y + 5.5}] [expr {$riser(OUT) + 0.15}] $ota(height)

# ----------------------------------------------------------------------------
# Nulling resistor
# ----------------------------------------------------------------------------
# RZ is two 6 um segments in series, joined at their left heads. X enters
# the lower segment and CZ leaves the upper one at the right, down to CC's
# top plate on metal 4.

device rz res_high_po_0p35 {w 0.35 l 6 nx 2 guard 0} 11.8 $rz_y 90     ;# 13 kOhm nulling resistor, 2 x 6 um
set cz_y [expr {$rz_y + 0.415}]
rect m1 7.0 [expr {$rz_y - 0.54}] 7.3 [expr {$rz_y + 0.54}]
via via1 $riser(CZ) $cz_y
via via2 $riser(CZ) $cz_y
via via3 $riser(CZ) $cz_y
rect m3 [expr {$riser(CZ) - 0.25}] [expr {$cz_y - 0.25}] [expr {$riser(CZ) + 0.25}] [expr {$cz_y + 0.25}]
rect m4 [expr {$riser(CZ) - 0.165}] [expr {$cc_y + 4.5}] [expr {$riser(CZ) + 0.165}] [expr {$cz_y + 0.165}]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

pin INP m3 [expr {$riser(INP) - 0.15}] [expr {$ota(height) - 0.4}] [expr {$riser(INP) + 0.15}] $ota(height)
pin INN m3 [expr {$riser(INN) - 0.15}] [expr {$ota(height) - 0.4}] [expr {$riser(INN) + 0.15}] $ota(height)
rect m2 9.87 0 10.13 $bar_y
pin OUT m2 9.87 0 10.13 0.4
rect m2 13.16 0 13.42 $bar_y
pin IB  m2 13.16 0 13.42 0.4
pin VDD m1 0 0.27 0.6 0.75
pin VSS m1 0 [expr {$ota(vss) - 0.24}] 0.6 [expr {$ota(vss) + 0.24}]
box [expr {$riser(OUT) - 0.15}] [expr {$ota(height) - 0.4}] [expr {$riser(OUT) + 0.15}] $ota(height)
label OUT c m3
