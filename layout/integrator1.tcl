# ============================================================================
# integrator1.tcl  Layout of the first integrator
# ============================================================================
#
# Keep any DRC command after the GDS write. Loading Magic's full DRC style
# changes the GDS output style, which then drops the RPM layer of RZ and
# turns it into a generic poly resistor for LVS.

units microns
snap internal
drc off

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# cut half-size, lower metal half-size (x y), upper metal half-size (x y)
array set via_size {
    via1  {0.13  0.13   0.13  0.16    0.13  0.16}
    via2  {0.14  0.14   0.14  0.19    0.165 0.165}
    via3  {0.16  0.16   0.16  0.19    0.165 0.165}
}
array set via_metal {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}

# A turned via has its longer metal overlap along x.
proc via {type x y {turned 0}} {
    global via_size via_metal
    lassign $via_size($type) cx cy lx ly ux uy
    if {$turned} { lassign [list $ly $lx $uy $ux] lx ly ux uy }
    lassign $via_metal($type) lower upper
    rect $lower [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
    rect $upper [expr {$x - $ux}] [expr {$y - $uy}] [expr {$x + $ux}] [expr {$y + $uy}]
    rect $type  [expr {$x - $cx}] [expr {$y - $cy}] [expr {$x + $cx}] [expr {$y + $cy}]
}

proc stack {x y} {
    via via1 $x $y
    via via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Kit devices come from the kit's generators, one cell per parameter set,
# placed with their centre on (x, y).
array set device_cell {}
proc device {name type params x y {orientation 0}} {
    global device_cell
    set key "$type $params"
    if {![info exists device_cell($key)]} {
        box 0 0 0 0
        set made [magic::gencell_create sky130_fd_pr__$type sky130 $params]
        set device_cell($key) [instance list celldef $made]
        select cell $made
        delete
    }
    place $device_cell($key) $name $x $y $orientation
}

proc place {cell name x y {orientation 0}} {
    box 0 0 0 0
    set instance [getcell $cell $orientation child 0 0 parent $x $y]
    select cell $instance
    identify $name
    select clear
}

proc jumper {y x1 x2 args} {
    rect m3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    foreach x [concat $x1 $x2 $args] { via via2 $x $y }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    label $name c $layer
    port make
}

# Supply rails of a switch-row cell, with substrate and well taps
proc rails {x1 x2} {
    rect m1 $x1 0 $x2 0.48
    rect psubdiff [expr {$x1 + 0.18}] 0.07 [expr {$x2 - 0.18}] 0.41
    rect li       [expr {$x1 + 0.22}] 0.155 [expr {$x2 - 0.22}] 0.325
    rect psc      [expr {$x1 + 0.3}] 0.155 [expr {$x2 - 0.3}] 0.325
    rect mcon     [expr {$x1 + 0.3}] 0.155 [expr {$x2 - 0.3}] 0.325
    rect nwell $x1 5.6 $x2 14.95
    rect m1 $x1 14.2 $x2 14.68
    rect nsubdiff [expr {$x1 + 0.18}] 14.27 [expr {$x2 - 0.18}] 14.61
    rect li       [expr {$x1 + 0.22}] 14.355 [expr {$x2 - 0.22}] 14.525
    rect nsc      [expr {$x1 + 0.3}] 14.355 [expr {$x2 - 0.3}] 14.525
    rect mcon     [expr {$x1 + 0.3}] 14.355 [expr {$x2 - 0.3}] 14.525
}

# ----------------------------------------------------------------------------
# Switch-row cells
# ----------------------------------------------------------------------------
# Every cell is 14.95 um tall with VSS at the bottom and VDD at the top, and
# brings its terminals out on vertical metal-2 lines for the row's metal-3
# tracks.

set switch_n {nfet_01v8_lvt {w 3 l 0.15 nf 1 guard 0}}                  ;# Ron under 5 kOhm at ss
set switch_p {pfet_01v8_lvt {w 7 l 0.35 nf 1 guard 0}}                  ;# same, lvt PMOS half
set logic_n  {nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 0}}           ;# minimum inverter
set logic_p  {pfet_01v8 {w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 0}}    ;# 2x for equal edges
set nand_p   {pfet_01v8 {w 0.84 l 0.15 nf 1 guard 0}}                  ;# as the inverter PMOS

# Transmission gate: A, B, EN on metal 2 at x -0.27, 0.27, 0.75
load tgate
rails -1.0 2.0
device mn  {*}$switch_n 0 3.0
device mp  {*}$switch_p 0 9.8
device min {*}$logic_n 1.4 1.555
device mip {*}$logic_p 1.4 8.0
rect poly 1.325 1.92 1.475 7.58

# en, which stops above the lowest track because a full-height line beside A
# and B couples the phases into TOP, SUM and OUT
rect m1 -0.145 1.11 1.545 1.34
via via1 0.75 1.225
rect m2 0.62 1.1 0.88 2.7

# en_b
rect m1 1.065 1.5 1.295 8.42
rect m1 -0.155 5.865 1.295 6.095

# supplies and unused gate pads
rect m1 1.69 0.4 1.9 1.92
rect m1 1.505 7.58 1.735 14.3
rect m1 -0.155 13.505 0.155 13.8
rect m1 -0.145 4.66 0.145 4.96

# a and b
foreach {x y} {-0.22 3.0 0.22 3.0 -0.32 9.8 0.32 9.8} { via via1 $x $y }
rect m2 -0.45 1.5 -0.09 13.3
rect m2 0.09 1.5 0.45 13.3

# Switch pair with separate gates: A, B at x -0.27, 0.27; the NMOS gate on
# metal 2 at x 0.75 below y 4.9, the PMOS gate above y 5.3
load switch
rails -1.0 1.4
device mn {*}$switch_n 0 3.0
device mp {*}$switch_p 0 9.8
rect m1 -0.145 1.11 0.88 1.34
via via1 0.75 1.225
rect m2 0.62 1.1 0.88 4.9
rect m1 -0.155 5.865 0.88 6.095
via via1 0.75 5.98
rect m2 0.62 5.3 0.88 13.3
rect m1 -0.155 13.505 0.155 13.8
rect m1 -0.145 4.66 0.145 4.96
foreach {x y} {-0.22 3.0 0.22 3.0 -0.32 9.8 0.32 9.8} { via via1 $x $y }
rect m2 -0.45 1.5 -0.09 13.3
rect m2 0.09 1.5 0.45 13.3

# Inverter: input on metal 2 at x 0, output at x -0.6
load inverter
rails -1.0 0.8
device mn {*}$logic_n 0 1.555
device mp {*}$logic_p 0 8.0
rect poly -0.075 1.92 0.075 7.58
rect m1 0.29 0.4 0.5 1.92
rect m1 0.105 7.58 0.335 14.3
rect m1 -0.335 1.5 -0.105 8.42
rect m1 -0.73 4.34 -0.105 4.66
via via1 -0.6 4.5
rect m2 -0.73 1.5 -0.47 13.3
via via1 0 1.15
rect m2 -0.13 1.0 0.13 13.3

# Two-input NAND: A at x 0 above y 8.6, B at x 1.0 above y 6.5, output at
# x 0.45 between y 2.6 and 6.0
load nand2
rails -0.8 1.8
device mpa {*}$nand_p 0 8.0
device mpb {*}$nand_p 1.0 8.0
device mnb nfet_01v8 {w 0.84 l 0.15 nf 1 guard 0 topc 0} 0 1.6       ;# 2x, two in series
device mna nfet_01v8 {w 0.84 l 0.15 nf 1 guard 0 botc 0} 0 3.3

# stack, output, supplies
rect m1 -0.335 1.335 -0.105 3.565
rect m1 0.285 2.725 0.5 8.1
rect m1 0.105 7.9 0.895 8.1
rect m1 0.285 0.4 0.5 2.175
rect m1 -0.5 7.58 -0.285 14.3
rect m1 1.285 7.58 1.5 14.3
via via1 0.42 5.0
rect m2 0.29 2.6 0.6 6.0

# input a
rect m1 -0.145 3.725 0.145 7.375
via via1 0 8.74
rect m2 -0.13 8.6 0.13 13.3

# input b
via via1 0 1.0
rect m2 -0.13 0.84 0.13 6.76
rect m2 -0.13 6.5 1.13 6.76
via via1 1.0 7.26
rect m2 0.87 6.5 1.13 13.3
rect m1 0.855 8.625 1.145 8.94

# Input multiplexer: COL and TBUS switches, each driven by a NAND of PH1D
# with TEST or its complement and an inverter
load input_mux
place switch   col_switch   0    0
place inverter col_inverter 2.4  0
place nand2    col_nand     4.0  0
place inverter test_inverter 6.8 0
place nand2    tbus_nand    8.4  0
place inverter tbus_inverter 11.2 0
place switch   tbus_switch  13.0 0

# sel_col_b, sel_col, test_b, test, ph1d
jumper 5.6  0.75 4.45 2.4
jumper 3.0  0.75 1.8
jumper 7.2  5.0  6.2
jumper 9.0  6.8  9.4
jumper 12.0 4.0  8.4

# sel_tbus_b, sel_tbus, out
jumper 5.6  8.85 13.75 11.2
jumper 3.0  10.6 13.75
jumper 10.5 0.27 13.27

# ----------------------------------------------------------------------------
# OTA
# ----------------------------------------------------------------------------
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

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# Six columns by five rows of the 40 fF unit: Cs1 (s) in the two centre
# places, Ci1 (i) around it, and a ring of dummies (d) with both plates on
# VSS. The unit's bottom plate also reaches metal 4 in a strip on its right.
# Gaps of 1.42 um between plates take an exit wire 0.3 um clear of them. The
# centre gap is 1 um wider, so that TOP (metal 4) and BOT (metal 3) leave
# downwards 0.8 um apart and add no overlap to Cs1.

# plan, row 0 at the bottom
load capacitor_array
set plan {
    {d d d d d d}
    {d i i i i d}
    {d i s s i d}
    {d i i i i d}
    {d d d d d d}
}
proc column_x {column} { expr {4.0 + 7.6 * $column + ($column >= 3 ? 1.0 : 0.0)} }
proc row_y {row} { expr {20.0 + 6.0 * $row} }
proc role {row column} {
    global plan
    lindex $plan $row $column
}

set count 0
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set x [column_x $column]
        set y [row_y $row]
        device unit[incr count] cap_mim_m3_1 {w 4.32 l 4.32} $x $y   ;# 40 fF unit
        if {[role $row $column] eq "d"} {
            rect m4 [expr {$x + 1.1}] [expr {$y - 0.5}] [expr {$x + 2.7}] [expr {$y + 0.5}]
        }
    }
}

# Dummy ring, metal 4 except beside the SUM and PLATE exits (metal 3) and
# across the centre
foreach {row column layer} {0 0 m4  0 1 m4  0 3 m3  0 4 m3  4 0 m4  4 1 m4  4 2 m4  4 3 m4  4 4 m4} {
    set x1 [column_x $column]
    set x2 [column_x [expr {$column + 1}]]
    set y  [row_y $row]
    if {$layer eq "m4"} {
        rect m4 [expr {$x1 + 2.9}] [expr {$y - 0.5}] [expr {$x2 - 2.5}] [expr {$y + 0.5}]
    } else {
        rect m3 [expr {$x1 + 3.0}] [expr {$y - 0.5}] [expr {$x2 - 3.0}] [expr {$y + 0.5}]
    }
}
foreach column {0 5} {
    set x [column_x $column]
    for {set row 0} {$row < 4} {incr row} {
        rect m4 [expr {$x - 1.0}] [expr {[row_y $row] + 1.8}] $x [expr {[row_y [expr {$row + 1}]] - 1.8}]
    }
}

# Ci1 top plates (SUM): columns 1 and 4, and staples across the row gaps
foreach column {1 4} {
    set x [column_x $column]
    foreach row {1 2} {
        rect m4 [expr {$x + 0.5}] [expr {[row_y $row] + 1.8}] [expr {$x + 1.0}] [expr {[row_y [expr {$row + 1}]] - 1.8}]
    }
}
proc staple {row column side} {
    set x1 [column_x $column]
    set x2 [column_x [expr {$column + 1}]]
    set y  [row_y $row]
    if {$side > 0} {
        set inner [expr {$y + 1.8}]
        set bar1  [expr {$y + 2.7}]
        set bar2  [expr {$y + 3.1}]
    } else {
        set inner [expr {$y - 1.8}]
        set bar1  [expr {$y - 3.1}]
        set bar2  [expr {$y - 2.7}]
    }
    rect m4 [expr {$x1 + 0.3}] $inner [expr {$x1 + 0.8}] $bar2
    rect m4 [expr {$x1 + 0.3}] $bar1 [expr {$x2 - 1.5}] $bar2
    rect m4 [expr {$x2 - 2.0}] $inner [expr {$x2 - 1.5}] $bar2
}
foreach column {1 2 3} { staple 3 $column 1 }
foreach column {1 3} { staple 1 $column -1 }

# Ci1 bottom plates (PLATE): rows 1 and 3, columns 1 and 4
foreach {row column} {1 1  1 3  3 1  3 2  3 3} {
    rect m3 [expr {[column_x $column] + 3.0}] [expr {[row_y $row] - 0.5}] \
            [expr {[column_x [expr {$column + 1}]] - 3.0}] [expr {[row_y $row] + 0.5}]
}
foreach column {1 4} {
    set x [column_x $column]
    foreach row {1 2} {
        rect m3 [expr {$x - 2.8}] [expr {[row_y $row] + 2.2}] [expr {$x - 2.3}] [expr {[row_y [expr {$row + 1}]] - 2.2}]
    }
}

# Cs1: top plates by a staple, bottom plates across the centre gap
staple 2 2 1
set x2 [column_x 2]
set x3 [column_x 3]
set y2 [row_y 2]
rect m3 [expr {$x2 + 3.0}] [expr {$y2 + 1.2}] [expr {$x3 - 3.0}] [expr {$y2 + 1.6}]

# exits: BOT and TOP down the centre gap, SUM and PLATE (from the bottom
# plate's metal-4 strip) down the gaps beside unit (1, 4)
rect m3 22.8 16.2 23.1 [expr {$y2 + 1.6}]
rect m4 23.9 [expr {$y2 - 1.6}] [expr {$x3 - 2.5}] [expr {$y2 - 1.2}]
set sum_x [expr {$x3 + 3.85}]
set y1 [row_y 1]
rect m4 [expr {$sum_x - 0.25}] [expr {$y1 - 0.25}] [expr {[column_x 4] - 2.5}] [expr {$y1 + 0.25}]
rect m4 [expr {[column_x 4] + 2.6}] [expr {$y1 - 0.25}] 39.5 [expr {$y1 + 0.25}]

# ----------------------------------------------------------------------------
# Integrator
# ----------------------------------------------------------------------------
# The switch row runs from x 0 to 39.4 under the array, and the OTA starts at
# x 49. Metal-3 tracks over the row join the cells' metal-2 lines, and
# metal 4 drops from the array into the row.

load integrator1
place input_mux input_mux 1.0 0
foreach {name x} {s5 16.4  s6 19.4  s4 22.4  s2 25.4  s3 28.4  s9 31.4  s7 34.4  s8 37.4} {
    place tgate $name $x 0
}
place capacitor_array capacitor_array 0 0
place ota ota 49.0 0

# rails, well and substrate ties between the row and the OTA
rect m1 -1.5 0 71.5 0.48
rect m1 39.4 14.2 46.95 14.68
rect nwell 39.4 5.6 48.6 14.95
via via1 46.8 14.44

# Dummy ring to VSS at the left of the row
rect m3 -1.5 19.75 1.2 20.25
stack -1.25 20.0
rect m1 -1.5 0 -1.0 20.25

# ref, bot, top
jumper 2.5  16.67 22.67 19.67
rect m3 14.3 10.35 23.1 10.65
via via2 22.13 10.5
via via3 22.95 16.4
rect m4 22.8 10.5 23.1 16.4
via via3 22.95 10.5
jumper 13.0 25.67 28.13
rect m3 23.94 12.85 25.67 13.15
rect m4 23.9 12.835 24.3 [expr {$y2 - 1.2}]
via via3 24.1 13.0

# sum, out, plate, rst
jumper 12.3 28.67 31.13
rect m3 28.67 12.1 41.5 12.5
rect m4 [expr {$sum_x - 0.25}] 12.3 [expr {$sum_x + 0.25}] [expr {$y1 + 0.25}]
via via3 $sum_x 12.3
jumper 1.7  31.67 34.13
rect m3 34.13 1.55 40.36 1.85
via via3 40.2 1.7
rect m4 40.035 1.535 85.865 1.865
jumper 11.0 34.67 37.13
rect m3 37.13 10.85 39.45 11.15
rect m4 39.0 11.0 39.5 [expr {$y1 + 0.25}]
via via3 39.25 11.0
jumper 2.5  32.15 38.15

# vcmi to INP of the OTA
via via2 25.13 4.5
rect m3 24.98 4.35 59.15 4.65
rect m3 58.85 4.35 59.15 6.68
via via2 59.0 6.68

# ----------------------------------------------------------------------------
# Ports, in the order of the subcircuit
# ----------------------------------------------------------------------------

proc lead {name x} { pin $name m2 [expr {$x - 0.13}] -1.0 [expr {$x + 0.13}] 1.6 }

lead COL   0.73
lead TBUS  13.73
pin  TSEL  m3 8.5 8.85 8.8 9.15
lead VREFH 16.13
lead VREFL 19.13
lead VCMI  25.13
lead VCMO  37.67
pin  OUT   m4 60.0 1.535 60.4 1.865
pin  INN   m4 42.5 12.155 42.9 12.485
pin  SUM   m3 41.1 12.1 41.5 12.5
lead PH1   26.15
pin  PH1D  m3 6.5 11.85 6.8 12.15
lead PH2   29.15
lead PH2D  23.15
lead D     17.15
lead DB    20.15
lead RST   38.15
lead RSTB  35.15
pin  IB    m2 47.5 19.53 47.8 19.83
pin  VDD   m1 10.0 14.2 10.3 14.68
pin  VSS   m1 10.0 0 10.3 0.48

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
gds write integrator1.gds
quit -noprompt
