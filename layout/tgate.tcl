# ============================================================================
# tgate.tcl  Switch-row cells: transmission gate, switch, inverter, NAND
# ============================================================================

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

