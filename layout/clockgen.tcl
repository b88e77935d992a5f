# ============================================================================
# clockgen.tcl  Layout of the two-phase clock generator
# ============================================================================
#
# Three rows of single-finger kit devices between shared rails. Phase 2 is
# at the bottom and phase 1 flipped above it, each with the gap inverters
# that feed its NOR. Both delay chains share the top row. The weak outputs
# of the long inverters are kept to a jog or a short metal-1 line, because
# a femtofarad there moves CLK to PH1 at ss by about 0.1 ns.

units microns
snap internal
drc off

set here [file dirname [info script]]
source [file join $here draw.tcl]

set width  20.0
set height 16.8
array set track_x {
    PH1  0.35   PH1D 0.85   PH2  1.35   PH2D 1.85   TSEL 2.35   CLK 2.85
    IB1  12.29  IB2  13.29  FORCE 17.65 RSTB 18.15  RST  18.65  D   19.65
}

# ----------------------------------------------------------------------------
# Row frame
# ----------------------------------------------------------------------------
# A row is 5.0 um from its VSS rail to its VDD rail. Within a row, dy is
# measured from the VSS rail: NMOS diffusion starts at 0.5, PMOS diffusion
# at 2.55, gate contacts sit at 2.15 and metal-1 lines run at 0.55 + 0.4 k.
# Row 2 is flipped, so it shares VDD with row 1 and VSS with row 3.

set row_pitch 5.0
array set row_base {1 0.6  2 10.6  3 10.6}
array set row_sign {1 1    2 -1    3 1}
set n_bottom 0.5
set p_bottom 2.55
set gate_dy  2.15

proc ry {row dy} {
    global row_base row_sign
    expr {$row_base($row) + $row_sign($row) * $dy}
}
proc line_dy {index} { expr {0.55 + 0.4 * $index} }
proc rrect {row layer x1 dy1 x2 dy2} {
    rect $layer $x1 [ry $row $dy1] $x2 [ry $row $dy2]
}

# Supply rail with its taps, across the full width. Taps keep 0.32 um from
# the side edges for the implant spacing to a mirrored neighbour.
proc rail {y tap contact} {
    global width
    rect m1 0 [expr {$y - 0.24}] $width [expr {$y + 0.24}]
    rect $tap 0.32 [expr {$y - 0.17}] [expr {$width - 0.32}] [expr {$y + 0.17}]
    rect li 0.36 [expr {$y - 0.085}] [expr {$width - 0.36}] [expr {$y + 0.085}]
    foreach layer [list $contact mcon] {
        rect $layer 0.44 [expr {$y - 0.085}] [expr {$width - 0.44}] [expr {$y + 0.085}]
    }
}

# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------
# Every device is one finger from the kit's generator, bare, with its
# source contact on the left and its drain contact on the right. A stage is
# an NMOS and a PMOS on one gate line, sources to the rails and drains
# joined by a local-interconnect strip. Both diffusions sit next to the
# gate contacts, which keeps the gate lines of the long inverters short.

proc contact_x {l} { expr {$l / 2.0 + 0.145} }

proc mos {name type w l x y} {
    device $name $type [list w $w l $l nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0] $x $y
}

# The stage's own devices and wires; the gate line is left without contact
proc stage_body {row name x l wn wp} {
    global n_bottom p_bottom row_pitch
    set c [contact_x $l]
    set n_top [expr {$n_bottom + $wn}]
    set p_top [expr {$p_bottom + $wp}]
    mos ${name}_n nfet_01v8 $wn $l $x [ry $row [expr {$n_bottom + $wn / 2.0}]]
    mos ${name}_p pfet_01v8 $wp $l $x [ry $row [expr {$p_bottom + $wp / 2.0}]]
    rrect $row poly [expr {$x - $l / 2.0}] $n_top [expr {$x + $l / 2.0}] $p_bottom

    # sources
    set xs [expr {$x - $c}]
    rrect $row li [expr {$xs - 0.085}] 0 [expr {$xs + 0.085}] [expr {$n_top + 0.02}]
    rrect $row li [expr {$xs - 0.085}] [expr {$p_bottom - 0.02}] [expr {$xs + 0.085}] $row_pitch

    # drains
    set xd [expr {$x + $c}]
    rrect $row li [expr {$xd - 0.085}] [expr {$n_bottom - 0.02}] [expr {$xd + 0.085}] [expr {$p_top + 0.02}]
    return $xd
}

# Gate contact left of the gate line; returns its centre
proc gate_contact {row x l} {
    global gate_dy
    set left [expr {$x - $l / 2.0}]
    set xc [expr {$left - 0.09}]
    rrect $row poly [expr {$left - 0.255}] [expr {$gate_dy - 0.165}] [expr {$left + 0.075}] [expr {$gate_dy + 0.165}]
    rrect $row polycont [expr {$xc - 0.085}] [expr {$gate_dy - 0.085}] [expr {$xc + 0.085}] [expr {$gate_dy + 0.085}]
    rrect $row li [expr {$xc - 0.085}] [expr {$gate_dy - 0.165}] [expr {$xc + 0.085}] [expr {$gate_dy + 0.165}]
    return $xc
}

# Inverter; returns the gate contact and the drain strip
proc inverter {row name x l wn wp} {
    set xd [stage_body $row $name $x $l $wn $wp]
    set xg [gate_contact $row $x $l]
    return [list $xg $xd]
}

# Driver of parallel fingers at 1.0 um on one poly bar; returns the gate
# contact and the drain strips
proc driver {row name x fingers wn wp} {
    global gate_dy
    set drains {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend drains [stage_body $row ${name}$i [expr {$x + $i}] 0.15 $wn $wp]
    }
    set xg [gate_contact $row $x 0.15]
    rrect $row poly [expr {$x - 0.075}] [expr {$gate_dy - 0.165}] [expr {$x + $fingers - 1 + 0.075}] [expr {$gate_dy + 0.165}]
    return [list $xg $drains]
}

# NOR of A (column x) and B (column x + 1): both NMOS in parallel, the
# PMOS in series from VDD through A to B. Returns the two gate contacts
# and the output strip.
proc nor {row name x wn wp} {
    global n_bottom p_bottom row_pitch
    set xb [expr {$x + 1.0}]
    set n_top [expr {$n_bottom + $wn}]
    set p_top [expr {$p_bottom + $wp}]
    foreach {device column} [list a $x b $xb] {
        mos ${name}_n$device nfet_01v8 $wn 0.15 $column [ry $row [expr {$n_bottom + $wn / 2.0}]]
        mos ${name}_p$device pfet_01v8 $wp 0.15 $column [ry $row [expr {$p_bottom + $wp / 2.0}]]
        rrect $row poly [expr {$column - 0.075}] $n_top [expr {$column + 0.075}] $p_bottom
    }

    # NMOS sources: left of A, left of B
    foreach xs [list [expr {$x - 0.22}] [expr {$xb - 0.22}]] {
        rrect $row li [expr {$xs - 0.085}] 0 [expr {$xs + 0.085}] [expr {$n_top + 0.02}]
    }
    # PMOS source of A
    rrect $row li [expr {$x - 0.305}] [expr {$p_bottom - 0.02}] [expr {$x - 0.135}] $row_pitch

    # output: B's drain strip, A's NMOS drain by a bridge above the NMOS
    set xd [expr {$xb + 0.22}]
    rrect $row li [expr {$xd - 0.085}] [expr {$n_bottom - 0.02}] [expr {$xd + 0.085}] [expr {$p_top + 0.02}]
    rrect $row li [expr {$x + 0.135}] [expr {$n_bottom - 0.02}] [expr {$x + 0.305}] [expr {$n_top + 0.38}]
    rrect $row li [expr {$x + 0.135}] [expr {$n_top + 0.21}] [expr {$xd + 0.085}] [expr {$n_top + 0.38}]

    # series node between the PMOS, bridged above the gate contacts' reach
    rrect $row li [expr {$x + 0.135}] [expr {$p_bottom - 0.02}] [expr {$x + 0.305}] [expr {$p_top + 0.02}]
    rrect $row li [expr {$xb - 0.305}] [expr {$p_bottom - 0.02}] [expr {$xb - 0.135}] [expr {$p_top + 0.02}]
    rrect $row li [expr {$x + 0.135}] [expr {$p_top - 0.47}] [expr {$xb - 0.135}] [expr {$p_top - 0.3}]

    set ga [gate_contact $row $x 0.15]
    set gb [gate_contact $row $xb 0.15]
    return [list $ga $gb $xd]
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# local interconnect from a drain strip to the next gate contact
proc join_gate {row x1 x2} {
    global gate_dy
    rrect $row li [expr {min($x1, $x2) - 0.085}] [expr {$gate_dy - 0.085}] [expr {max($x1, $x2) + 0.085}] [expr {$gate_dy + 0.085}]
}

# metal-1 contact on local interconnect
proc tap_li {row x dy} {
    rrect $row mcon [expr {$x - 0.085}] [expr {$dy - 0.085}] [expr {$x + 0.085}] [expr {$dy + 0.085}]
    rrect $row m1 [expr {$x - 0.145}] [expr {$dy - 0.115}] [expr {$x + 0.145}] [expr {$dy + 0.115}]
}

# metal-1 line along a row, on line index
proc line {row index x1 x2} {
    set dy [line_dy $index]
    rrect $row m1 [expr {min($x1, $x2)}] [expr {$dy - 0.115}] [expr {max($x1, $x2)}] [expr {$dy + 0.115}]
}

# gate contact reached on metal 1 from another line
proc riser {row x index} {
    global gate_dy
    tap_li $row $x $gate_dy
    set dy [line_dy $index]
    rrect $row m1 [expr {$x - 0.115}] [expr {min($gate_dy, $dy)}] [expr {$x + 0.115}] [expr {max($gate_dy, $dy)}]
}

proc line_via {row x index} {
    via via1 $x [ry $row [line_dy $index]] 1
}

proc vline {x y1 y2 {half 0.1}} {
    rect m2 [expr {$x - $half}] [expr {min($y1, $y2) - 0.13}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.13}]
}

# ============================================================================
# Clock generator
# ============================================================================

load clockgen

rail [ry 1 0] psubdiff psc
rail [ry 1 5] nsubdiff nsc
rail [ry 2 0] psubdiff psc
rail [ry 3 5] nsubdiff nsc
rect nwell 0 [ry 1 2.2] $width [ry 2 2.2]
rect nwell 0 [ry 3 2.2] $width [expr {[ry 3 5] + 0.35}]

set min_n   0.42    ;# minimum NMOS
set min_p   0.84    ;# twice the NMOS for equal edges
set nor_p   1.68    ;# 4x for the two-high stack
set drive_n 0.75    ;# four fingers, 3 um: 450 um phase line and six switches
set drive_p 1.5     ;# four fingers, 6 um

# ----------------------------------------------------------------------------
# Phase rows
# ----------------------------------------------------------------------------
# Two gap inverters on the other phase's PHD, a clock inverter, the NOR,
# the pre-driver, the driver and the complement, left to right. Row 1 is
# phase 2 with the second clock inverter, row 2 phase 1 with the first.
# PH1D and PH2D are taken from their tracks.

proc phase_row {row phase other clock} {
    global min_n min_p nor_p drive_n drive_p wire gate_dy track_x
    lassign [inverter $row gap${other}a 1.355 1.2 $min_n $min_n] gap_a_in gap_a   ;# L 1.2 sets the gap
    lassign [inverter $row gap${other}b 3.705 1.2 $min_n $min_n] gap_b_in gap_b
    lassign [inverter $row $clock 5.38 0.15 $min_n $min_p] wire(clock_in$row) clock_out
    lassign [nor $row nor$phase 6.38 $min_n $nor_p] nor_a nor_b gate
    lassign [inverter $row pre$phase 8.38 0.15 $min_n $min_p] pre_in pre
    lassign [driver $row drive$phase 9.38 4 $drive_n $drive_p] drive_in drive
    lassign [inverter $row bar$phase 13.38 0.15 $min_n $min_p] bar_in bar
    set wire(clock_out$row) $clock_out

    join_gate $row $gap_a $gap_b_in
    join_gate $row $clock_out $nor_a
    join_gate $row $gate $pre_in
    join_gate $row $pre $drive_in
    join_gate $row [lindex $drive end] $bar_in

    # other phase's PHD from its track
    set track $track_x(PH${other}D)
    tap_li $row $gap_a_in $gate_dy
    line $row 4 $gap_a_in $track
    line_via $row $track 4

    # gap output into the NOR's inner input on line 3
    tap_li $row $gap_b [line_dy 3]
    line $row 3 $gap_b $nor_b
    riser $row $nor_b 3

    # PH on line 2 to its track
    foreach x $drive { tap_li $row $x [line_dy 2] }
    line $row 2 $track_x(PH$phase) [lindex $drive end]
    line_via $row $track_x(PH$phase) 2

    # complement, with a small pin on line 0
    set wire(bar$row) $bar
    tap_li $row $bar [line_dy 0]
    line $row 0 $bar [expr {$bar + 0.45}]
}

phase_row 1 2 1 clock_b
phase_row 2 1 2 clock_a

# ----------------------------------------------------------------------------
# Delay row
# ----------------------------------------------------------------------------
# Two L = 1 um inverters, the pre-driver, the delayed driver and its
# complement for each phase, PH1 from the left edge.

proc delay_row {row phase x} {
    global min_n min_p drive_n drive_p wire
    lassign [inverter $row delay${phase}a $x 1.0 $min_n $min_n] delay_a_in delay_a   ;# L 1 sets PH to PHD
    lassign [inverter $row delay${phase}b [expr {$x + 1.85}] 1.0 $min_n $min_n] delay_b_in delay_b
    lassign [inverter $row pre${phase}d [expr {$x + 3.275}] 0.15 $min_n $min_p] pre_d_in pre_d
    lassign [driver $row drive${phase}d [expr {$x + 4.275}] 4 $drive_n $drive_p] drive_d_in drive_d
    lassign [inverter $row bar${phase}d [expr {$x + 8.275}] 0.15 $min_n $min_p] bar_d_in bar_d

    join_gate $row $delay_a $delay_b_in
    join_gate $row $delay_b $pre_d_in
    join_gate $row $pre_d $drive_d_in
    join_gate $row [lindex $drive_d end] $bar_d_in

    set wire(delay_in$phase) $delay_a_in
    set wire(drive_d$phase) $drive_d
    set wire(bar_d$phase) $bar_d
    tap_li $row $bar_d [line_dy 0]
    line $row 0 $bar_d [expr {$bar_d + 0.45}]
}

delay_row 3 1 1.105
delay_row 3 2 10.805

# PH1 and PH2 from their tracks, PH1D and PH2D back to theirs
tap_li 3 $wire(delay_in1) $gate_dy
line 3 4 $track_x(PH1) $wire(delay_in1)
line_via 3 $track_x(PH1) 4
riser 3 $wire(delay_in2) 6
line 3 6 $track_x(PH2) $wire(delay_in2)
line_via 3 $track_x(PH2) 6
foreach {phase index} {1 2  2 1} {
    foreach x $wire(drive_d$phase) { tap_li 3 $x [line_dy $index] }
    line 3 $index $track_x(PH${phase}D) [lindex $wire(drive_d$phase) end]
    line_via 3 $track_x(PH${phase}D) $index
}

# ----------------------------------------------------------------------------
# Clock input
# ----------------------------------------------------------------------------
# CLK climbs from the bottom edge to the first clock inverter in row 2, and
# CLK_B drops from it to the second in row 1. Metal 2 keeps clear of the
# tracks.
set clock_b_x 5.9

rect m2 [expr {$track_x(CLK) - 0.1}] 0 [expr {$track_x(CLK) + 0.1}] [ry 2 [line_dy 7]]
line_via 2 $track_x(CLK) 7
line 2 7 $track_x(CLK) $wire(clock_in2)
riser 2 $wire(clock_in2) 7

tap_li 2 $wire(clock_out2) [line_dy 1]
line 2 1 $wire(clock_out2) $clock_b_x
line_via 2 $clock_b_x 1
vline $clock_b_x [ry 2 [line_dy 1]] [ry 1 [line_dy 6]]
line_via 1 $clock_b_x 6
line 1 6 $wire(clock_in1) $clock_b_x
riser 1 $wire(clock_in1) 6

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
# The four phases and the tracks that pass through run the full height.
foreach name {PH1 PH1D PH2 PH2D TSEL IB1 IB2 FORCE RSTB RST D} {
    rect m2 [expr {$track_x($name) - 0.1}] 0 [expr {$track_x($name) + 0.1}] $height
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
# One metal-3 bar each, on the VDD rail between rows 1 and 2 and on the VSS
# rail between rows 2 and 3. The outer rails join them by metal-2 straps.
set vdd_y [ry 1 5]
set vss_y [ry 2 0]
rect m3 0 [expr {$vdd_y - 0.5}] $width [expr {$vdd_y + 0.5}]
rect m3 0 [expr {$vss_y - 0.5}] $width [expr {$vss_y + 0.5}]
foreach x {7.4 11.5} {
    stack $x $vdd_y
    stack $x $vss_y
}
foreach {x y1 y2} [list 15.6 [ry 1 0] $vss_y  16.6 $vdd_y [ry 3 5]] {
    vline $x $y1 $y2
    via via1 $x $y1
    via via1 $x $y2
}

# ----------------------------------------------------------------------------
# Ports, in the order of the subcircuit
# ----------------------------------------------------------------------------

proc bar_pin {name row x} {
    set y [ry $row [line_dy 0]]
    pin $name m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.45}] [expr {$y + 0.115}]
}

pin CLK m2 2.75 0 2.95 0.4
pin PH1 m2 0.25 [expr {$height - 0.4}] 0.45 $height
bar_pin PH1B 2 $wire(bar2)
pin PH1D m2 0.75 [expr {$height - 0.4}] 0.95 $height
bar_pin PH1DB 3 $wire(bar_d1)
pin PH2 m2 1.25 0 1.45 0.4
bar_pin PH2B 1 $wire(bar1)
pin PH2D m2 1.75 [expr {$height - 0.4}] 1.95 $height
bar_pin PH2DB 3 $wire(bar_d2)
pin VDD m3 8.0 [expr {$vdd_y - 0.5}] 8.4 [expr {$vdd_y + 0.5}]
pin VSS m3 8.0 [expr {$vss_y - 0.5}] 8.4 [expr {$vss_y + 0.5}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
gds write clockgen.gds
quit -noprompt
