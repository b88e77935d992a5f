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

set here [file dirname [info script]]
foreach part {draw tgate input_mux ota} { source [file join $here $part.tcl] }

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
