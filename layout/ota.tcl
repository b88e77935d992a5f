# ============================================================================
# ota.tcl  Layout of the two-stage Miller OTA
# ============================================================================

# Three rows of the PMOS mirror and the input pair share one n-well, with
# the NMOS row and RZ below it. OUT and TAIL climb from their drains on
# metal-3 columns over the mirror units, so no mirror row carries a long
# OUT or TAIL track. VDD climbs at x -2.2.

load ota
set mirror_unit  {pfet_01v8_lvt {w 4 l 3 nf 2 guard 0 viasrc 20 viadrn +40}}  ;# the schematic's 4 um fingers, L 3 for match
set mirror_dummy {pfet_01v8_lvt {w 4 l 3 nf 1 guard 0}}                       ;# one finger of the same
set pair_row     {pfet_01v8_lvt {w 5 l 1.25 nf 12 guard 0 viasrc 0 viadrn 0}}  ;# M1 and M2, 30 / 1.25 each
set pair_dummy   {pfet_01v8_lvt {w 5 l 1.25 nf 1 guard 0}}                    ;# one finger of the pair
set nmos_finger  {nfet_01v8_lvt {w 2 l 1 nf 1 guard 0 botc 0}}                ;# M3, M4 whole, so the model bin holds

# Mirror rows, M0 : M5 : M7 = 1 : 2 : 4 units of two 4 um fingers. Each row
# reads M7 M5 M7 M0 M7 M5 M7, so every device is centred on the row. The
# units' contact stripes carry metal 1 only around their vias.
set mirror_x     {7.5 14.8 22.1 29.4 36.7 44.0 51.3}
set mirror_drain {OUT TAIL OUT IB OUT TAIL OUT}
set rows         {16 22 28}
set count 0
foreach row $rows {
    foreach x $mirror_x drain $mirror_drain {
        device mirror[incr count] {*}$mirror_unit $x $row
        via via1 [expr {$x - 3.29}] [expr {$row - 1.35}]
        via via1 [expr {$x + 3.29}] [expr {$row - 1.35}]
        if {$drain ne "IB"} { stack $x $row }
    }

    # dummies, gate and drain on the source
    foreach x {1.845 56.955} {
        device mirror_dummy[incr count] {*}$mirror_dummy $x $row
        via via1 [expr {$x - 1.645}] [expr {$row - 1.35}]
        via via1 [expr {$x + 1.645}] [expr {$row - 1.35}]
        rect m1 [expr {$x - 1.76}] [expr {$row + 1.9}] [expr {$x - 1.3}] [expr {$row + 2.435}]
        rect m1 [expr {$x - 1.76}] [expr {$row - 2.435}] [expr {$x - 1.3}] [expr {$row - 1.9}]
    }

    # gate bars, with the M0 diode in the middle unit
    rect m1 4.375 [expr {$row + 2.205}] 54.425 [expr {$row + 2.435}]
    rect m1 4.375 [expr {$row - 2.435}] 54.425 [expr {$row - 2.205}]
    rect m1 29.285 [expr {$row - 0.45}] 29.515 [expr {$row + 2.3}]

    # vdd
    rect m2 -2.2 [expr {$row - 1.5}] 58.8 [expr {$row - 1.2}]
    via via2 -2.2 [expr {$row - 1.35}]
}

# ib: gate bars joined beside the M0 diodes, lead to the port on metal 2
foreach row {16 22} {
    rect m1 29.285 [expr {$row + 2.3}] 29.515 [expr {$row + 3.795}]
}
via via1 5.0 19.68
rect m2 -1.5 19.53 5.13 19.83

# Input pair: twelve 5 um fingers on one diffusion, M1 (a) and M2 (b) in
# a b b a order, and a separate dummy at each end. Sources (TAIL) alternate
# with drains, D1 between a fingers and X between b fingers, so each device
# has three fingers of each orientation. The contact stripes carry no metal 1
# except a pad at each via, which keeps D1 and X clear of TAIL and the gates.
set pair_y     9.5
set pair_pitch 1.54
array set pair_track {X 7.9 D1 9.5 TAIL 11.5}
proc stripe_x {index} {
    global pair_pitch
    expr {29.4 + ($index - 6) * $pair_pitch}
}
proc gate_x {index} {
    global pair_pitch
    expr {29.4 + ($index - 5.5) * $pair_pitch}
}
proc contact {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via via1 $x $y
}

device pair {*}$pair_row 29.4 $pair_y

# stripes: D1 TAIL X TAIL D1 ...
for {set index 0} {$index <= 12} {incr index} {
    set x [stripe_x $index]
    if {$index % 2} {
        contact $x $pair_track(TAIL)
    } elseif {$index % 4 == 0} {
        contact $x $pair_track(D1)
        via via2 $x $pair_track(D1)
    } else {
        contact $x $pair_track(X)
    }
}

# gates: M1 to INN at the top, M2 to INP at the bottom
foreach index {0 3 4 7 8 11} { via via1 [gate_x $index] [expr {$pair_y + 2.82}] }
foreach index {1 2 5 6 9 10} { via via1 [gate_x $index] [expr {$pair_y - 2.82}] }

# dummies tied down to the well-tap strip
foreach {name x} {pair_dummy1 18.7 pair_dummy2 40.1} {
    device $name {*}$pair_dummy $x $pair_y
    rect m1 [expr {$x - 0.885}] 5.9 [expr {$x + 0.885}] [expr {$pair_y - 2.4}]
}

# x, d1, tail
rect m2 [expr {[stripe_x 2] - 0.15}]  [expr {$pair_track(X) - 0.15}]    [expr {[stripe_x 10] + 0.15}]  [expr {$pair_track(X) + 0.15}]
rect m3 [expr {[stripe_x 0] - 0.165}] [expr {$pair_track(D1) - 0.165}]  [expr {[stripe_x 12] + 0.165}] [expr {$pair_track(D1) + 0.165}]
rect m2 14.65                         [expr {$pair_track(TAIL) - 0.15}] 44.15                          [expr {$pair_track(TAIL) + 0.15}]

# INN reaches its port on metal 4, high above the n-well
set inn_y [expr {$pair_y + 2.82}]
rect m2 [expr {[gate_x 0] - 0.15}] [expr {$inn_y - 0.16}] [expr {[gate_x 11] + 0.15}] [expr {$inn_y + 0.16}]
via via2 [gate_x 0] $inn_y
via via3 [gate_x 0] $inn_y
rect m3 [expr {[gate_x 0] - 0.25}] [expr {$inn_y - 0.25}] [expr {[gate_x 0] + 0.25}] [expr {$inn_y + 0.25}]
rect m4 -6.5 [expr {$inn_y - 0.165}] [gate_x 0] [expr {$inn_y + 0.165}]

# inp
rect m2 9.85 [expr {$pair_y - 2.98}] [expr {[gate_x 10] + 0.15}] [expr {$pair_y - 2.66}]

# OUT and TAIL columns over the mirror drains. OUT joins its four columns on
# metal 4 at the lowest row and drops on metal 4 to M6
foreach x {7.5 22.1 36.7 51.3} {
    rect m3 [expr {$x - 0.15}] 15.75 [expr {$x + 0.15}] 28.25
    via via3 $x 16.0
}
rect m3 51.15 28.0 51.45 32.7
rect m4 7.335 15.835 51.465 16.165
foreach x {14.8 44.0} {
    rect m3 [expr {$x - 0.15}] $pair_track(TAIL) [expr {$x + 0.15}] 28.25
    via via2 $x $pair_track(TAIL)
}

# NMOS row: M3 and M4 between dummies with their sources facing, so that
# VSS lies between D1 and X, then M6
set nmos_y 2.755
lassign $nmos_finger type params
foreach {name x metal} {nmos_dummy1 24.0 {}  m3 26.0 {viadrn -40 viasrc +40}  m4 28.0 {viadrn +40 viasrc -40}
                        nmos_dummy2 30.0 {}  nmos_dummy3 39.0 {}} {
    device $name $type [concat $params $metal] $x $nmos_y
}
device m6 nfet_01v8_lvt {w 2 l 1 nf 4 guard 0 botc 0} 34.5 $nmos_y   ;# 8 / 1, generator w is per finger
foreach x {23.355 24.645 26.645 27.355 29.355 30.645 38.355 39.645 31.92 34.5 37.08} {
    rect m1 [expr {$x - 0.115}] 0.4 [expr {$x + 0.115}] 1.7
}
foreach x {24.0 26.0 30.0 39.0} { rect m1 [expr {$x - 0.76}] 3.5 [expr {$x - 0.3}] 3.99 }

# d1: M3 diode, M4 gate, up to the pair
rect m1 25.24 3.76 28.48 3.99
stack 25.355 3.0
set d1_riser [stripe_x 4]
rect m3 25.205 2.85 [expr {$d1_riser + 0.15}] 3.15
rect m3 [expr {$d1_riser - 0.15}] 2.85 [expr {$d1_riser + 0.15}] $pair_track(D1)

# x: M4 drain, M6 gate, the pair and RZ
set x_y 4.45
via via1 28.645 3.0
rect m2 28.515 3.0 28.775 $x_y
set x_riser [stripe_x 6]
rect m2 28.515 [expr {$x_y - 0.13}] 42.56 [expr {$x_y + 0.13}]
rect m1 32.085 3.76 36.915 3.99
via via1 32.5 3.875 1
rect m2 32.34 3.745 32.66 $x_y
via via2 $x_riser $x_y
rect m3 [expr {$x_riser - 0.15}] $x_y [expr {$x_riser + 0.15}] $pair_track(X)
via via2 $x_riser $pair_track(X)

# out: M6 drains, up to the mirror on metal 4
via via1 33.21 2.6
via via1 35.79 2.6
rect m2 33.08 2.45 36.86 2.75
via via2 36.7 2.6
via via3 36.7 2.6
rect m3 36.45 2.35 36.95 2.85
rect m4 36.535 1.535 36.865 16.165

# Well taps at the bottom and top of the n-well keep every PMOS within the
# 15 um latch-up distance.
rect nwell -0.4 5.6 59.4 31.75
foreach y {5.95 31.17} {
    rect nsubdiff 0.0 [expr {$y - 0.17}] 58.8 [expr {$y + 0.17}]
    rect li       0.04 [expr {$y - 0.085}] 58.76 [expr {$y + 0.085}]
    rect nsc      0.12 [expr {$y - 0.085}] 58.68 [expr {$y + 0.085}]
    rect mcon     0.12 [expr {$y - 0.085}] 58.68 [expr {$y + 0.085}]
    rect m1      -2.35 [expr {$y - 0.22}] 58.8 [expr {$y + 0.22}]
    via via1 -2.2 $y
    via via2 -2.2 $y
}
rect m3 -2.35 6.07 -2.05 31.2
rect m1       22.5  0     40.5  0.48
rect psubdiff 22.7  0.07  40.3  0.41
rect li       22.74 0.155 40.26 0.325
rect psc      22.82 0.155 40.18 0.325
rect mcon     22.82 0.155 40.18 0.325

# Compensation: RZ lies in the NMOS row beside M6, so that X stays short,
# and CZ climbs on metal 4 to CC above the mirror. CC's fringe to OUT adds
# to CC and is left alone.
device rz res_high_po_0p35 {w 0.35 l 12 guard 0} 49.5 $nmos_y 90    ;# 13 kOhm nulling resistor
via via1 42.4 $nmos_y 1
rect m2 42.24 $nmos_y 42.56 [expr {$x_y + 0.13}]
via via1 56.6 $nmos_y 1
stack 56.6 $nmos_y
via via3 56.6 $nmos_y
device cc cap_mim_m3_1 {w 11.5 l 11.5} 53.0 38.5               ;# 270 fF Miller capacitor
rect m4 56.42 [expr {$nmos_y - 0.165}] 56.78 33.4

