# ============================================================================
# draw.tcl  Drawing procedures shared by the column's layouts
# ============================================================================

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
    via4  {0.59  0.59   0.59  0.59    0.8   0.8}
}
array set via_metal {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}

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

