# ============================================================================
# comparator.tcl  Layout of the StrongARM comparator
# ============================================================================
#
# The StrongARM lies in the upper half, mirrored about x = 10.0, and the
# clock gate, SR latch and output buffers in the lower half. Keep any DRC
# command after the GDS write, as in the integrators.

units microns
snap internal
drc off

set here [file dirname [info script]]
source [file join $here draw.tcl]

load comparator

set width  20.0
set height 19.6
set axis   10.0
array set track_x {
    PH1  0.35   PH1D 0.85   PH2  1.35   PH2D 1.85   TSEL 2.35
    IB1  12.29  IB2  13.29  FORCE 17.65 RSTB 18.15  RST  18.65
    DB   19.15  D    19.65
}

proc hline {layer y x1 x2 {half 0.115}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
proc vline {layer x y1 y2 {half 0.13}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}
proc mirror {x} { global axis; expr {2 * $axis - $x} }
proc same {x} { return $x }

# li to metal 1
proc contact {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1   [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# Poly contact up to metal 1; a tall li pad where a drain's li runs close by
proc poly_contact {x y {tall 0}} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$tall} {
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
    contact $x $y
}

# Tap strip along x with its contacts and metal-1 rail
proc tap_rail {type y} {
    global width
    set contact [expr {$type eq "nsubdiff" ? "nsc" : "psc"}]
    rect m1 0 [expr {$y - 0.24}] $width [expr {$y + 0.24}]
    rect $type 0.32 [expr {$y - 0.17}] [expr {$width - 0.32}] [expr {$y + 0.17}]
    rect li 0.36 [expr {$y - 0.085}] [expr {$width - 0.36}] [expr {$y + 0.085}]
    rect $contact 0.44 [expr {$y - 0.085}] [expr {$width - 0.44}] [expr {$y + 0.085}]
    rect mcon 0.44 [expr {$y - 0.085}] [expr {$width - 0.44}] [expr {$y + 0.085}]
}

# metal 1 to metal 3
proc stack13 {x y} {
    via via1 $x $y
    via via2 $x $y
}

# ----------------------------------------------------------------------------
# Frame
# ----------------------------------------------------------------------------
# The n-well of the StrongARM runs to the top edge, where it merges with the
# n-well that integrator2 draws at its bottom edge. The lower n-well keeps
# half the well spacing from the bottom edge.

set vdd_low   0.99                  ;# lower VDD rail
set vss_y     7.95                  ;# shared VSS rail
set vdd_high  18.99                 ;# upper VDD rail

rect nwell 0 0.635 $width 4.6
rect nwell 0 16.6 $width $height
tap_rail nsubdiff $vdd_low
tap_rail psubdiff $vss_y
tap_rail nsubdiff $vdd_high

# ============================================================================
# StrongARM
# ============================================================================
# From the VSS rail up: tail, input pair, latch NMOS, latch PMOS with the
# precharge devices. The P half (INP, DRAIN_P, SA_P) is on the left and
# every device has its mirror image on the right. The latch gates are
# contacted above the P half and below the N half, so the two cross
# connections pass each other without a crossing.

set tail_y  8.8
set pair_y  12.0
set nlat_y  15.75
set plat_y  17.45
set latch_x 8.64                    ;# P latch column; drains face the axis

# ----------------------------------------------------------------------------
# Tail
# ----------------------------------------------------------------------------
# Turned, so that its source, drain and gate run along x and it stays
# symmetric about the axis. Gate contacts at x 10 -/+ 1.275.

device mtail nfet_01v8 {w 2 l 0.15 nf 1 guard 0} $axis $tail_y 90          ;# 2 um, schematic size
rect m1 9.0 [expr {$vss_y + 0.2}] 11.0 [expr {$tail_y - 0.2}]

# unused right gate pad, grown to the metal-1 minimum area
rect m1 [expr {$axis + 1.16}] [expr {$tail_y - 0.2}] [expr {$axis + 1.39}] [expr {$tail_y + 0.2}]

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
# One diffusion of four 4 um fingers: dummy, MINP, MINN, dummy. Stripes
# D_P D_P TAIL D_N D_N, so each dummy has both sides on its drain and its
# gate on that drain too. The inputs are contacted at the top, the dummies
# at the bottom.

device pair nfet_01v8_lvt {w 4 l 0.5 nf 4 guard 0 viasrc 0 viadrn 0 viagate 0} $axis $pair_y   ;# MINP and MINN, 4 / 0.5 for matching
proc pair_stripe {index} { expr {10.0 + ($index - 2) * 0.79} }
proc pair_gate {index} { expr {10.0 + ($index - 1.5) * 0.79} }
set pair_top [expr {$pair_y + 2.0}]
set pair_bot [expr {$pair_y - 2.0}]
set head_top [expr {$pair_y + 2.275}]
set head_bot [expr {$pair_y - 2.275}]

foreach index {0 1 2 3 4} {
    set x [pair_stripe $index]
    rect mcon [expr {$x - 0.085}] [expr {$pair_bot + 0.15}] [expr {$x + 0.085}] [expr {$pair_top - 0.15}]
    vline m1 $x $pair_bot $pair_top 0.115
}

# d_p and d_n: stripe pairs joined across the dummies
foreach y {10.8 13.2} {
    hline m1 $y [pair_stripe 0] [pair_stripe 1]
    hline m1 $y [pair_stripe 3] [pair_stripe 4]
}

# tail to the tail device's drain
vline m1 $axis [expr {$tail_y + 0.1}] $pair_bot 0.115

# dummy gates on li to the outer stripe, shorted and off
foreach index {0 3} stripe {0 4} {
    set gate [pair_gate $index]
    set x [pair_stripe $stripe]
    rect li [expr {min($x, $gate) - 0.085}] [expr {$head_bot - 0.085}] [expr {max($x, $gate) + 0.085}] [expr {$head_bot + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$head_bot - 0.085}] [expr {$x + 0.085}] [expr {$pair_bot + 0.1}]
}

# inputs up to metal 2
foreach index {1 2} {
    set x [pair_gate $index]
    contact $x $head_top
    via via1 $x $head_top
}

# ----------------------------------------------------------------------------
# Latch and precharge
# ----------------------------------------------------------------------------

set latch_n {nfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 0 botc 0}}                 ;# MNLP, MNLN, small latch pair
set latch_p {pfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 0 botc 0}}                 ;# MPLP, MPLN, small latch pair
set charge  {pfet_01v8 {w 0.5 l 0.15 nf 1 guard 0 botc 0 viagate 0}}            ;# MPRP, MPRN, MPDP, MPDN, 50 ns of precharge

# The generator puts the diffusion of a device with a top gate contact
# 0.18 um below its origin.
set charge_y  [expr {$plat_y + 0.18}]
set charge_hy [expr {$plat_y + 0.57}]   ;# gate heads of the precharge devices
set reset_x   7.6                       ;# MPRP
set drain_x   6.6                       ;# MPDP
set gap_y     16.6                      ;# MPRP drain to SA_P, between the rows

foreach side {P N} {
    if {$side eq "P"} {
        set f same
    } else {
        set f mirror
    }
    set lx    [$f $latch_x]
    set inner [$f [expr {$latch_x + 0.22}]]
    set outer [$f [expr {$latch_x - 0.22}]]
    device mnl$side {*}$latch_n $lx $nlat_y
    device mpl$side {*}$latch_p $lx $plat_y
    device mpr$side {*}$charge [$f $reset_x] $charge_y
    device mpd$side {*}$charge [$f $drain_x] $charge_y

    # latch gate through the gap between the rows
    rect poly [expr {$lx - 0.075}] [expr {$nlat_y + 0.5}] [expr {$lx + 0.075}] [expr {$plat_y - 0.5}]

    # SA node: both drains, precharge drain across the gap
    vline m1 $inner [expr {$nlat_y + 0.4}] [expr {$plat_y - 0.4}] 0.115
    set rx [$f [expr {$reset_x + 0.22}]]
    vline m1 $rx $gap_y [expr {$charge_y - 0.2}] 0.115
    hline m1 $gap_y [expr {min($rx, $inner) - 0.115}] [expr {max($rx, $inner) + 0.115}]

    # drain node: pair stripe up to the latch source, precharge drain
    set dx [$f [expr {$drain_x + 0.22}]]
    vline m1 $outer $pair_top $nlat_y 0.115
    vline m1 $dx $nlat_y [expr {$charge_y - 0.2}] 0.115
    hline m1 $nlat_y [expr {min($dx, $outer) - 0.115}] [expr {max($dx, $outer) + 0.115}]

    # sources to the VDD rail
    foreach x [list $outer [$f [expr {$reset_x - 0.22}]] [$f [expr {$drain_x - 0.22}]]] {
        vline m1 $x $plat_y $vdd_high 0.115
    }

    # precharge gates on li, out to the CLK_INT stack
    set stack_x [expr {$side eq "P" ? 5.52 : 14.5}]
    set near [$f [expr {$reset_x + 0.165}]]
    rect li [expr {min($near, $stack_x) - 0.085}] [expr {$charge_hy - 0.085}] [expr {max($near, $stack_x) + 0.085}] [expr {$charge_hy + 0.085}]
    contact $stack_x $charge_hy
    stack13 $stack_x $charge_hy

    # SA node down to its inverter in the logic band
    via via1 $inner $nlat_y
}

# Cross connections. SA_N meets the P latch gate above the P row, SA_P
# meets the N latch gate below the N row.
set top_c [expr {$plat_y + 0.9}]
set bot_c [expr {$nlat_y - 0.9}]
set p_gate $latch_x
set n_gate [mirror $latch_x]
rect poly [expr {$p_gate - 0.075}] [expr {$plat_y + 0.4}] [expr {$p_gate + 0.075}] [expr {$top_c + 0.165}]
rect poly [expr {$p_gate - 0.075}] [expr {$top_c - 0.165}] 9.0 [expr {$top_c + 0.165}]
poly_contact 9.0 $top_c
vline m1 [mirror [expr {$latch_x + 0.22}]] [expr {$plat_y + 0.3}] $top_c 0.115
hline m1 $top_c 9.0 [expr {[mirror [expr {$latch_x + 0.22}]] + 0.115}]

rect poly [expr {$n_gate - 0.075}] [expr {$bot_c - 0.165}] [expr {$n_gate + 0.075}] [expr {$nlat_y - 0.4}]
rect poly 11.0 [expr {$bot_c - 0.165}] [expr {$n_gate + 0.075}] [expr {$bot_c + 0.165}]
poly_contact 11.0 $bot_c
vline m1 [expr {$latch_x + 0.22}] $bot_c [expr {$nlat_y - 0.3}] 0.115
hline m1 $bot_c [expr {$latch_x + 0.22 - 0.115}] 11.0

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# INP comes down from the top edge at the axis; INN from its metal-3 bar.

set inn_y 15.225
rect m3 0 [expr {$inn_y - 0.225}] $width [expr {$inn_y + 0.225}]
set inp_jog [expr {$head_top + 0.475}]
vline m2 $axis $inp_jog $height
hline m2 $inp_jog [expr {[pair_gate 1] - 0.13}] [expr {$axis + 0.13}] 0.13
vline m2 [pair_gate 1] $head_top $inp_jog
via via2 10.6 $inn_y
vline m2 10.6 $head_top $inn_y 0.14
hline m2 $head_top [expr {[pair_gate 2] - 0.13}] 10.74 0.16

# ============================================================================
# Logic band
# ============================================================================
# One row of PMOS on the lower VDD rail and NMOS under the VSS rail, gates
# joined on poly through the gap. Inputs are poly contacts on five metal-1
# tracks in the gap, drains reach the tracks on metal 2 (on li for the two
# buffers, which sit under the right-hand tracks).

set p_base 1.5                      ;# bottom of every PMOS diffusion
set n_top  7.2                      ;# top of every NMOS diffusion
array set track {1 3.9  2 4.35  3 4.8  4 5.25  5 5.7}

proc logic_n {name w x} {
    global n_top
    device $name nfet_01v8 "w $w l 0.15 nf 1 guard 0 topc 0 botc 0" $x [expr {$n_top - $w / 2.0}]
}
proc logic_p {name w x} {
    global p_base
    device $name pfet_01v8 "w $w l 0.15 nf 1 guard 0 topc 0 botc 0" $x [expr {$p_base + $w / 2.0}]
}
proc n_mid {w} { global n_top;  expr {$n_top - $w / 2.0} }
proc p_mid {w} { global p_base; expr {$p_base + $w / 2.0} }

# gate column from the PMOS to the NMOS
proc column {x wp wn} {
    global p_base n_top
    rect poly [expr {$x - 0.075}] [expr {$p_base + $wp}] [expr {$x + 0.075}] [expr {$n_top - $wn}]
}

# sources to the rails
proc to_vss {x w} {
    global n_top vss_y
    vline m1 $x [expr {$n_top - $w / 2.0}] $vss_y 0.115
}
proc to_vdd {x w} {
    global p_base vdd_low
    vline m1 $x $vdd_low [expr {$p_base + $w / 2.0}] 0.115
}

# metal-2 drain link from a stripe at y1 to a track via at y2
proc drain_link {x y1 y2 {y3 ""}} {
    via via1 $x $y1
    via via1 $x $y2
    set ys [list $y1 $y2]
    if {$y3 ne ""} { via via1 $x $y3; lappend ys $y3 }
    vline m2 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# ----------------------------------------------------------------------------
# Clock gate: FORCE inverter, NAND and CLK_INT driver
# ----------------------------------------------------------------------------

# NAND2, CLK at x 3.58 and FORCE_B at 4.02, stripes 3.36 3.80 4.24
foreach {name x} {m2pa 3.58  m2pb 4.02} {
    logic_p $name 0.84 $x                                                     ;# minimum size
}
foreach {name x} {m2na 3.58  m2nb 4.02} {
    logic_n $name 0.84 $x                                                     ;# 2x, two in series
}
column 3.58 0.84 0.84
column 4.02 0.84 0.84
to_vdd 3.80 0.84
to_vss 4.24 0.84
drain_link 3.36 [p_mid 0.84] $track(2) [n_mid 0.84]
drain_link 4.24 [p_mid 0.84] $track(2)
poly_contact 3.58 $track(1)
poly_contact 4.02 $track(3)

# CLK from the PH1 track
via via1 $track_x(PH1) $track(1) 1
hline m1 $track(1) $track_x(PH1) 3.58

# CLK_INT driver, its drain straight up to the StrongARM
logic_p m3p 1.68 5.3                                                          ;# 2x, drives the tail and four precharge gates
logic_n m3n 0.84 5.3
column 5.3 1.68 0.84
to_vdd 5.08 1.68
to_vss 5.08 0.84
poly_contact 5.3 $track(2)
hline m1 $track(2) 3.36 5.3
via via1 5.52 [p_mid 1.68]
via via1 5.52 [n_mid 0.84]
vline m2 5.52 [p_mid 1.68] $charge_hy

# CLK_INT to the tail gate
via via1 5.52 $tail_y 1
hline m1 $tail_y 5.52 [expr {$axis - 1.275}]

# FORCE inverter
logic_p m1p 0.84 6.5                                                          ;# minimum size
logic_n m1n 0.42 6.5
column 6.5 0.84 0.42
to_vdd 6.28 0.84
to_vss 6.28 0.42
poly_contact 6.5 $track(5)
drain_link 6.72 [p_mid 0.84] $track(3) [n_mid 0.42]
hline m1 $track(3) 4.02 6.72

# ----------------------------------------------------------------------------
# SA inverters, mirrored about the axis
# ----------------------------------------------------------------------------

foreach {side x drain track_no} {P 9.45 9.67 4  N 10.55 10.33 3} {
    set source [expr {2 * $x - $drain}]
    logic_p m[expr {$side eq "P" ? 4 : 5}]p 0.84 $x                           ;# minimum size, equal load on both SA nodes
    logic_n m[expr {$side eq "P" ? 4 : 5}]n 0.42 $x
    column $x 0.84 0.42
    to_vdd $source 0.84
    to_vss $source 0.42
    poly_contact $x $track(1)
    drain_link $drain [p_mid 0.84] $track($track_no) [n_mid 0.42]

    # SA node from the latch
    set sa [expr {$side eq "P" ? $latch_x + 0.22 : [mirror [expr {$latch_x + 0.22}]]}]
    vline m2 $sa $track(1) $nlat_y
    via via1 $sa $track(1) 1
    hline m1 $track(1) [expr {min($sa, $x)}] [expr {max($sa, $x)}]
}

# ----------------------------------------------------------------------------
# SR latch: two NOR3
# ----------------------------------------------------------------------------
# NOR3 A (LATCH_QB) at x 13.76 FORCE, 14.20 LATCH_Q, 14.64 SET; PMOS
# stripes VDD st2 st1 LATCH_QB, NMOS stripes LATCH_QB VSS LATCH_QB VSS.
# NOR3 B (LATCH_Q) is its mirror image at x 15.76 RESET, 16.20 LATCH_QB,
# 16.64 tied; PMOS LATCH_Q st1 st2 VDD, NMOS VSS LATCH_Q VSS LATCH_Q.

set nor_p 1.68                      ;# three in series
set nor_n 0.42
foreach {name x} {m6pc 13.76  m6pb 14.20  m6pa 14.64  m7pa 15.76  m7pb 16.20  m7pc 16.64} {
    logic_p $name $nor_p $x                                                   ;# PMOS 4x for the three-high stack
}
foreach {name x} {m6nc 13.76  m6nb 14.20  m6na 14.64  m7na 15.76  m7nb 16.20  m7nc 16.64} {
    logic_n $name $nor_n $x                                                   ;# minimum size
    column $x $nor_p $nor_n
}
to_vdd 13.54 $nor_p
to_vdd 16.86 $nor_p
foreach x {13.98 14.86 15.54 16.42} { to_vss $x $nor_n }

# latch_qb: both NMOS drains joined on li above the row
set join_y [expr {$n_top + 0.285}]
foreach x {13.54 14.42} {
    rect li [expr {$x - 0.085}] [expr {$n_top - 0.1}] [expr {$x + 0.085}] [expr {$join_y + 0.085}]
}
rect li 13.455 [expr {$join_y - 0.085}] 14.505 [expr {$join_y + 0.085}]
drain_link 14.42 [n_mid $nor_n] $track(1)
drain_link 14.86 [p_mid $nor_p] $track(1)

# latch_q
drain_link 15.54 [p_mid $nor_p] $track(2)
drain_link 15.98 [n_mid $nor_n] $track(2)
drain_link 16.86 [n_mid $nor_n] $track(2)

# inputs
poly_contact 14.20 $track(2)
poly_contact 14.64 $track(4)
poly_contact 15.76 $track(3)
poly_contact 16.20 $track(1)
hline m1 $track(4) 9.67 14.64
hline m1 $track(3) 10.33 15.76

# tied input of NOR3 B to the VSS stripe beside it, on li
rect poly 16.505 [expr {$track(5) - 0.165}] 16.775 [expr {$track(5) + 0.165}]
rect polycont 16.555 [expr {$track(5) - 0.085}] 16.725 [expr {$track(5) + 0.085}]
rect li 16.335 [expr {$track(5) - 0.085}] 16.805 [expr {$track(5) + 0.085}]
rect li 16.335 [expr {$track(5) - 0.085}] 16.505 [expr {$n_top - $nor_n + 0.1}]

# ----------------------------------------------------------------------------
# Output buffers
# ----------------------------------------------------------------------------
# Under the right-hand tracks, so the drains cross the gap on li and the
# gate contacts sit on the source side.

foreach {name x input track_no} {m8 17.8 1 1  m9 18.8 2 2} {
    logic_p ${name}p 2 $x                                                     ;# 1 and 2 um drive three tgate EN inputs and 20 fF
    logic_n ${name}n 1 $x
    column $x 2 1
    to_vdd [expr {$x - 0.22}] 2
    to_vss [expr {$x - 0.22}] 1
    set y $track($track_no)
    rect poly [expr {$x - 0.535}] [expr {$y - 0.165}] [expr {$x + 0.075}] [expr {$y + 0.165}]
    poly_contact [expr {$x - 0.4}] $y 1
    set d [expr {$x + 0.22}]
    rect li [expr {$d - 0.085}] [expr {$p_base + 1.9}] [expr {$d + 0.085}] [expr {$n_top - 0.9}]
}
hline m1 $track(1) 14.42 17.4
hline m1 $track(2) 14.20 18.4

# q to the D track, qb to the DB track
contact 18.02 $track(4)
hline m1 $track(4) 18.02 $track_x(D)
via via1 $track_x(D) $track(4) 1
contact 19.02 $track(5)
hline m1 $track(5) 19.02 $track_x(DB)
via via1 $track_x(DB) $track(5) 1

# ----------------------------------------------------------------------------
# FORCE
# ----------------------------------------------------------------------------
# From the end of its track on metal 3 to the inverter and NOR3 A.

set force_y $track(5)
via via2 $track_x(FORCE) $force_y
rect m3 6.1 [expr {$force_y - 0.165}] [expr {$track_x(FORCE) + 0.165}] [expr {$force_y + 0.165}]
stack13 6.1 $force_y
hline m1 $force_y 6.1 6.5
stack13 13.76 $force_y
poly_contact 13.76 $force_y

# ============================================================================
# Tracks, supplies and bars
# ============================================================================

foreach name {PH1 PH1D PH2 PH2D TSEL IB1 IB2 RSTB RST D} {
    vline m2 $track_x($name) 0 $height 0.1
}
vline m2 $track_x(FORCE) 0 [expr {$force_y + 0.1}] 0.1
vline m2 $track_x(DB) $track(5) $height 0.1

# CLK_INT across the top on metal 3
set clk_y $charge_hy
rect m3 5.355 [expr {$clk_y - 0.165}] 14.665 [expr {$clk_y + 0.165}]

# VDD: the lower rail joins the upper one on a wide metal-2 strap at the
# left, and the upper rail carries the VDD bar
set strap_x1 2.6
set strap_x2 3.0
rect m2 $strap_x1 [expr {$vdd_low - 0.2}] $strap_x2 [expr {$vdd_high + 0.2}]
foreach y [list $vdd_low $vdd_high] { via via1 2.8 $y }
set vdd_bar [expr {$height - 0.55}]
rect m3 0 [expr {$vdd_bar - 0.4}] $width [expr {$vdd_bar + 0.4}]
foreach x {2.8 4.4 7.6 12.79 16.0 17.2} {
    via via1 $x $vdd_high
    via via2 $x [expr {$vdd_high + 0.1}]
    vline m2 $x [expr {$vdd_high - 0.16}] [expr {$vdd_high + 0.29}] 0.14
}

# VSS bar over the VSS rail
rect m3 0 [expr {$vss_y - 0.4}] $width [expr {$vss_y + 0.4}]
foreach x {4.4 7.0 10.0 15.2 16.6} { stack13 $x $vss_y }

# ============================================================================
# Ports, in the order of the subcircuit
# ============================================================================

pin INP   m2 9.87 [expr {$height - 0.4}] 10.13 $height
pin INN   m3 0 [expr {$inn_y - 0.225}] 0.6 [expr {$inn_y + 0.225}]
set x $track_x(PH1)
pin CLK   m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.4
set x $track_x(FORCE)
pin FORCE m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.4
set x $track_x(D)
pin Q     m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.4
set x $track_x(DB)
pin QB    m2 [expr {$x - 0.1}] [expr {$height - 0.4}] [expr {$x + 0.1}] $height
pin VDD   m3 0 [expr {$vdd_bar - 0.4}] 0.6 [expr {$vdd_bar + 0.4}]
pin VSS   m3 0 [expr {$vss_y - 0.4}] 0.6 [expr {$vss_y + 0.4}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
gds write comparator.gds
quit -noprompt
