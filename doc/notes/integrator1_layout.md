# Integrator 1 layout design note

## 1. Floorplan

The first integrator is drawn by layout/integrator1.tcl at the column pitch
of 20.0 um, and `make layout` runs it in Magic to write
build/layout/integrator1.gds. Devices come from the kit's Magic generators
and everything else is painted by the scripts. The cell frame is 20.0 um by
146.3 um. Its bounding box reaches 146.36 um, because the tap implant of the
top row stands 0.055 um above the frame, and signoff measures 2927.1 um2.
The blocks are stacked as listed below, in the cell's own microns.

| Block                  | x (um)          | y (um)           | Content                                                      |
|------------------------|-----------------|------------------|--------------------------------------------------------------|
| OTA                    | 0 to 20.0       | 0 to 60.0        | cell `ota` (section 2), VDD rail at the bottom edge          |
| Switch row A           | 8.0 to 17.0     | 60.0 to 74.95    | S9 S8 S7 at 3 um pitch, VSS rail at the bottom               |
| Capacitor array        | 1.54 to 18.46   | 75.3 to 116.78   | Cs1, Ci1 and 6 dummies, 3 columns by 6 rows                  |
| Switch row B           | 2.05 to 17.05   | 116.4 to 131.35  | S2 S3 S4 S5 S6 at 3 um pitch, VDD rail at the top            |
| Input multiplexer      | 2.1 to 17.5     | 131.35 to 146.3  | the input_mux cell flipped, VSS rail at the top edge         |

Both switch rows and the multiplexer are rows of the switch-row cells, with
their rails and n-wells widened across the frame. The multiplexer is
flipped, so that its VDD rail faces row B's and its VSS rail lies at the top
edge. The eight control ports and TSEL run as vertical metal-2 tracks 0.2 um
wide over the full height, at x 0.35 (PH1), 0.85 (PH1D), 1.35 (PH2), 1.85
(PH2D) and 2.35 (TSEL) on the left and 18.15 (RSTB), 18.65 (RST), 19.15 (DB)
and 19.65 (D) on the right. No other metal 2 enters x < 2.6 or x > 17.4, and
every switch enable is reached from its track by a metal-3 jumper.

VREFL, VREFH, VCMO and VCMI run on metal 3 across the whole width at the top
of the multiplexer row (y 144.0, 144.65, 145.3, 145.95), and the rails run on
metal 1 at the bottom edge (VDD) and at the top edge (VSS). VCMI and VCMO
drop to the OTA and row A on metal-4 lines in the left margin (x 0.2 to 0.6
and 0.95 to 1.3), VREFH and VREFL to row B on short metal-4 drops. VSS and
VDD return down the right margin on metal 4 (x 18.7 to 19.1 and 19.4 to
19.8) and reach every rail through a via stack left of x 17.4.

## 2. OTA

Both integrators place the same `ota` cell, drawn by layout/ota.tcl. It is
20.0 um wide and 60.0 um tall with its origin at the lower left, and its
parts are listed below from the bottom up.

| Part               | x (um)          | y (um)          | Content                                                        |
|--------------------|-----------------|-----------------|----------------------------------------------------------------|
| VDD rail and taps  | 0 to 20.0       | 0.27 to 0.75    | n-tap strip, n-tap columns at both sides up to y 53.0          |
| PMOS mirror        | 1.63 to 18.37   | 1.4 to 40.6     | M0, M5, M7 in nine rows, gate bar below row 1                  |
| CC                 | 3.32 to 16.68   | 27.8 to 39.7    | 11.5 um MIM over mirror rows 7 to 9, contact strip at the left |
| Input pair         | 3.14 to 16.87   | 41.5 to 52.8    | two rows of M1 and M2 with a dummy at each end                 |
| VSS rail and taps  | 0 to 20.0       | 53.73 to 54.21  | p-tap strip                                                    |
| NMOS row           | 3.39 to 15.68   | 54.44 to 56.44  | dummy, M3 and M4, dummy, M6                                    |
| RZ                 | 6.52 to 17.08   | 57.35 to 59.45  | two 6 um segments of res_high_po_0p35 in series                |

The mirror has nine rows of 4 um fingers with L = 3 um. Each row is one
diffusion, and the poly of each finger column runs through all the rows, so
that a single gate bar below row 1 serves the block. In every row stripes a0,
a2 and a4 are VDD, and a1 and a3 are the drains of two-finger units. Rows 2,
5 and 8 hold M5 (TAIL) and the other rows M7 (OUT). The fifth finger of rows
2 to 4 and 6 to 8 is M0, whose end stripe lies on the IB line in metal 1 at
x 18.2. Row 5 has only four fingers, and the M0 column crosses it on field
poly, where a poly contact joins it to the IB line and bridges in the two
0.5 um gaps beside row 5 join it to the other columns. The fifth fingers of
rows 1 and 9 are dummies with their gates cut from the column and tied to
VDD. VDD runs up the three source columns on metal 1, the unit drains of a
row meet on a metal-2 strip, and OUT and TAIL gather on metal-1 lines over
the third and second finger columns. Only metal 1 and metal 2 lie under CC,
whose bottom plate (OUT) is reached by a via below the MIM.

The input pair is two rows of six 5 um fingers on one diffusion each, in the
order a b b a a b over b a a b b a (a is M1, b is M2). TAIL stripes alternate
with drains, D1 lies between a fingers and X between b fingers. Within a row
D1, TAIL and X run on metal 2 in that order from the INN gate bar down to the
INP gate bar, so that TAIL separates D1 from X and X lies next to INP. D1 and
X rise on metal 3 at x 5.38 and 8.46 to the NMOS row, and TAIL comes up from
the mirror on its metal-1 line. INN and INP leave at the top on metal 3 at
x 4.0 and 3.2, OUT on metal 3 at x 16.4 and on metal 2 at the bottom edge at
x 10.0, IB on metal 2 at the bottom edge at x 13.29. CZ climbs from RZ to
CC's top plate on metal 4 at x 15.65. Metal 2 of the cell lies within x 3.05
to 16.54, and the taps keep 0.32 um from the side edges, so that a mirrored
neighbour's implants keep their spacing and the n-well still encloses each
n-tap.

## 3. Capacitor array

Every capacitor of the integrator is the same 4.32 um square MIM unit. The
plan below has row 1 at the bottom, with Cs1 (s) in the centre column, Ci1
(i) around it and a dummy row (d) above and below. Each unit is turned so
that its bottom-plate contact strip lies below (D) or above (U) it.

| Row | Strip | Left | Centre | Right |
|-----|-------|------|--------|-------|
| 6   | U     | d    | d      | d     |
| 5   | D     | i    | i      | i     |
| 4   | U     | i    | s      | i     |
| 3   | D     | i    | s      | i     |
| 2   | U     | i    | i      | i     |
| 1   | D     | d    | d      | d     |

The MIMs are 6.1 um apart in x, which leaves 1.38 um between bottom plates
for two metal-4 lines. Rows whose top plates face each other are 1.2 um
apart, rows whose strips face each other 0.4 um. Cs1 and Ci1 share their
centroid at x 10.0, y 96.04. Ci1's top plates (SUM) rise through a via each to
a metal-5 ladder, so that no metal-4 SUM wire crosses the column gaps. The
ladder has a bar over the left column from row A to row B, a bar over the
right column from row 2 to row 4 and a bar across each of rows 2 and 5.
Ci1's bottom plates (PLATE) are joined on metal 3, merged across the strip
gaps and bridged elsewhere. The bridges across the column gaps of rows 2
and 5 lie at the strip end of the units, clear of the cross bars, and row 5
has no left bridge, since the TOP exit runs up that gap. Cs1's top plates
(TOP) are joined by a metal-4 staple and its bottom plates (BOT) by a
metal-3 bridge beside it, so that the two add no overlap to Cs1. Each Cs1
unit carries a metal-5 matching strap on TOP, 4.72 um wide, from its top
plate over its own strip, so that Cs1 sees the same routing per unit as
Ci1 (section 8.3). PLATE leaves down the left column gap on metal 4, TOP up
the same gap and BOT up the right gap to row B and the multiplexer. The
dummies have both plates on VSS and reach the VSS margin line from their
right-hand strips. No foreign metal 3 comes within 1.34 um of a MIM.

The outer columns cannot keep 2.5 um from the side edges, because the bottom plates
of three units span 16.9 um. Their bottom plates (PLATE) lie over the control tracks,
which they shield from the top plates.

## 4. Matching

The matched devices are arranged as listed below.

| Devices            | Arrangement                                                                                    |
|--------------------|------------------------------------------------------------------------------------------------|
| M1, M2             | two rows of six fingers, a b b a a b over b a a b b a, common centroid in x and y, a separate dummy at each row end |
| M0, M5, M7         | nine rows on shared diffusion with the finger poly shared by the rows, M5 in rows 2, 5 and 8, M7 in the others, M0 as the end finger of rows 2 to 4 and 6 to 8, dummies at the ends of rows 1 and 9 |
| M3, M4             | one 2 um finger each with their sources shared, between two dummies                            |
| Cs1, Ci1           | common centroid in the array above, with dummy rows above and below                            |

Every device of the pair has three fingers with its source on each side.
M0, M5 and M7 all have their centroids on row 5. M5 and M7 are centred at
x 8.36, while M0 sits at x 16.58, 8.2 um to the right, because only the end
finger of a five-finger row can be a single finger. M3 and M4 stay single
2 um fingers, because splitting them would move them to another model bin
than the schematic's.

## 5. Amplifier wiring

The least stable loop is OTA1 in reset at ff (1.98 V, 85 C). The table below
gives the margin that loop gains when every capacitor on one node is deleted
from the extracted netlist of the drawing before the matching strap
(section 8.3). The runs used a configuration equal to
signoff/integrator1.toml whose cell names the edited netlist with
`extracted`, and `signoff sim ... stability --corner ff`. The unedited
netlist reads 61.79 deg.

| Node                | Wiring (fF) | Margin gained without it (deg) |
|---------------------|-------------|--------------------------------|
| D1                  | 8.6         | 1.96                           |
| X                   | 11.3        | 1.65                           |
| SUM                 | 53.1        | 1.47                           |
| OUT, all but CZ     | 39.6        | 1.13                           |
| INN                 | 13.7        | 1.11                           |
| PLATE               | 59.7        | 0.89                           |
| TAIL                | 19.4        | 0.53                           |
| TOP                 | 19.9        | 0.49                           |
| OUT to CZ           | 13.0        | -2.09                          |

The same method on single pairs of nodes gives the costliest couplings,
listed below.

| Pair          | Wiring (fF) | Margin gained without it (deg) |
|---------------|-------------|--------------------------------|
| D1 to INN     | 2.7         | 0.88                           |
| SUM to PLATE  | 25.8        | 0.77                           |
| X to VSS      | 3.4         | 0.50                           |
| D1 to X       | 0.9         | 0.43                           |
| SUM to VSS    | 12.0        | 0.40                           |
| X to VCMI     | 2.2         | 0.32                           |
| D1 to TAIL    | 1.3         | 0.24                           |

D1 to INN is mostly the pair's own drain stripes beside their INN gates and
the D1 track beside the INN gate bar. Of SUM to PLATE, about 2.2 fF a unit
is the fringe of each top plate over its own larger bottom plate, which
both capacitors see alike, and the rest is the SUM ladder (section 8.3). OUT's coupling to CZ is in parallel with CC and raises
the margin, so the CZ riser runs beside the OUT riser.

## 6. Ports

Every port is labelled on metal in the top cell, in the order of the
subcircuit, as listed below. INN and SUM are 1.1 um apart just above the
OTA, so that the channel joins them with a short strap.

| Port                                 | Layer | Place                                            |
|--------------------------------------|-------|--------------------------------------------------|
| COL, TBUS                            | met2  | x 2.83 and 15.83, leads at the top edge          |
| TSEL, PH1, PH1D, PH2, PH2D, D, DB, RST, RSTB | met2 | on their tracks, y 145.3 to 145.8        |
| VREFH, VREFL, VCMI, VCMO             | met3  | on the reference lines at x 5.0 to 5.5           |
| OUT                                  | met2  | x 10.0, bottom edge                              |
| IB                                   | met2  | x 13.29, bottom edge                             |
| INN                                  | met3  | x 4.0, y 60.6 to 61.0                            |
| SUM                                  | met3  | x 5.1, y 61.2 to 61.6                            |
| VDD, VSS                             | met1  | bottom rail (y 0.27 to 0.75), top rail (y 145.82 to 146.3) |

## 7. Results

The checks below were run on this drawing, with its matching strap, with
`make layout extracted` followed by `signoff run signoff/integrator1.toml`,
which ended SIGNOFF PASS. The OTA rows come from the cell as drawn before
the strap, which left the `ota` cell unchanged.

| Check                                                  | Result                                          |
|--------------------------------------------------------|-------------------------------------------------|
| DRC, kit KLayout deck and Magic's full rules           | 0 errors                                        |
| LVS against build/lvs/integrator1.spice                | match                                           |
| Extracted netlist                                      | 118 MOSFETs, 19 MIMs, 2 resistors, 443 wiring capacitors, 713.6 fF |
| Planted fault ci1_staple_missing (one Ci1 via to the SUM ladder left out) | LVS fails, as it must           |
| Mirrored abutment, kit KLayout deck                    | 0 errors                                        |
| OTA cell alone, DRC and LVS against its schematic      | 0 errors, match                                 |
| OTA cell, mirrored abutment                            | 0 errors                                        |

The abutment checks read a GDS holding the cell with a mirrored copy on each
side (x -20 to 40), run through the kit's KLayout deck on one thread. The
OTA alone was checked with `signoff run --only drc,lvs` on a configuration
that lists only the cell `ota` with its schematic.

The phase margins are listed below in degrees. The rows of integrator1 alone
come from `signoff run` and from `signoff sim signoff/integrator1.toml
stability --corner ff --at vdd=1.60`. The channel rows come from `signoff
sim signoff/channel.toml stability --corner C`, which simulates
build/extracted/integrator1_merged.spice, so they were run after `make
extracted`. With no wiring at all (`--schematic`) the cell's bench reads
65.02 deg in reset at ff, and the first drawing read 61.13 deg there.

| Bench                    | Corner        | Hold  | Transfer | Reset |
|--------------------------|---------------|-------|----------|-------|
| integrator1 stability    | tt            | 84.87 | 90.65    | 69.20 |
|                          | ss            | 89.08 | 92.28    | 83.08 |
|                          | ff            | 77.40 | 83.43    | 61.80 |
|                          | ff at 1.60 V  | 76.37 | 82.01    | 62.09 |
| channel stability, OTA1  | tt            | 83.76 | 90.39    | 69.04 |
|                          | ss            | 88.42 | 91.93    | 82.66 |
|                          | ff            | 76.37 | 83.27    | 61.71 |
|                          | ff at 1.60 V  | 75.45 | 81.86    | 62.01 |

The OTA cell alone, extracted and placed in the integrator1 stability bench
around the schematic of the rest of the integrator, reads 64.01 deg in reset
at ff, against 63.01 deg for the first drawing's OTA measured the same way.

The wiring capacitance of the sensitive nodes is listed below, as the sum of
every capacitor on the node in build/extracted/integrator1.spice, which
`signoff extract signoff/integrator1.toml integrator1` writes. The first
drawing's figures come from its second pass.

| Node  | Wiring (fF) | First drawing (fF) | Largest parts (fF)                        |
|-------|-------------|--------------------|-------------------------------------------|
| OUT   | 52.6        | 54.9               | CZ 13.0, IB 12.7, VDD 9.1, VSS 3.9, PLATE 3.3 |
| TAIL  | 19.4        | 17.4               | IB 5.8, VDD 4.1, OUT 2.9, VCMI 1.9, INN 1.8 |
| X     | 11.3        | 9.4                | VSS 3.4, VCMI 2.2, TAIL 1.3, VDD 1.3, D1 0.9 |
| D1    | 8.6         | 8.1                | INN 2.7, VSS 1.6, VDD 1.4, TAIL 1.3, X 0.9 |
| SUM   | 52.3        | 41.7               | PLATE 24.9, VSS 11.2, TOP 5.7, OUT 2.8, VCMO 2.1 |
| INN   | 13.7        | 13.6               | VCMI 3.6, D1 2.7, VDD 2.7, TAIL 1.8, VSS 1.3 |
| TOP   | 22.6        | 17.3               | BOT 5.8, SUM 5.7, VCMI 3.1, VSS 2.6, TSEL 1.4 |
| PLATE | 58.9        | 49.0               | SUM 24.9, VSS 11.8, VCMO 4.7, BOT 3.4, OUT 3.3 |
| CZ    | 16.8        |                    | OUT 13.0, VSS 1.4, VDD 1.2                |

The coupling of these nodes to the control tracks and jumpers is listed
below from the same netlist. D1, X, TAIL and INN have less than 0.1 fF to
any control net.

| Node  | Control coupling (fF)                                   |
|-------|---------------------------------------------------------|
| PLATE | TSEL 1.9, RSTB 1.9, PH2D 1.1, RST 0.9, PH2 0.6          |
| TOP   | TSEL 1.4, PH2 0.4, PH1 0.3                              |
| OUT   | RSTB 0.8, RST 0.5, TSEL 0.4                             |
| BOT   | TSEL 0.6, PH1D 0.6                                      |
| SUM   | PH2 0.5, RST 0.4                                        |

PLATE's share comes from the outer columns of the array over the tracks and
from the reset switches' own enable wiring. PLATE is driven from OUT through
S7 whenever the integrator works, and TSEL holds still through a row.

## 8. Failures met

### 8.1 First drawing

The first drawing was 110 um wide and 47.4 um tall. The failures met there,
each with its cause and fix, are kept below. The last rows come from its
second pass, which cut the parasitics.

| Failure                                          | Cause                                                                  | Fix                                                        |
|--------------------------------------------------|------------------------------------------------------------------------|------------------------------------------------------------|
| Devices drawn with broken fingers                | magic::gencell_makecell skips the generator's parameter check          | devices made with magic::gencell_create                    |
| Old shapes in a rebuilt cell                     | `load` read a .mag left by an earlier run                              | the script keeps its cells in memory and writes GDS only   |
| Gate contacts under minimum metal-1 area (met1.6) | unused contact rows of the switch devices                              | those contacts enlarged                                    |
| Tap enclosure at cell edges (diff/tap.10, li.5)  | taps drawn to the cell edge                                            | taps 0.18 um inside the edge, local interconnect 0.08 um past the contacts |
| Metal-1 spacing beside via pads (met1.2)         | via pads too close to a neighbouring strip, or a notch against a wire  | vias moved, pads matched to the wires, one via turned      |
| Via enclosure (via2.4a, via3.5)                  | lower metal of via2 and via3 equal on all sides                        | lower metal 0.045 um longer in one direction               |
| PMOS beyond 15 um of a well tap (LU.3)           | a single tap strip at the top of the OTA                               | a second strip at the bottom of the OTA's n-well           |
| RZ extracted as res_generic_po, LVS mismatch     | GDS written after a drc(full) check, whose output style drops RPM     | GDS written before any DRC command                         |
| Metal 3 near a dummy MIM (capm.11)               | PLATE left the array on metal 3 0.66 um from a dummy                   | PLATE leaves on the unit's metal-4 bottom-plate strip      |
| Via2 spacing at the OTA's VDD tie (via2.2)       | a stacked via 0.1 um from the mirror's own VDD via                     | a single via1 onto the mirror's VDD track                  |
| Metal-3 notch on the SUM track (m3.2)            | two via pads wider than the track                                      | track widened to 0.4 um                                    |
| Plan of the array read wrong                     | a Tcl comment inside the braces of the plan became list elements       | comment moved above the plan, before any check             |
| Stability row gave no value                      | the post script needs the names of the loops                           | post line names ota1_hold, ota1_transfer and ota1_reset    |
| Metal-2 notch beside the X riser (met2.2)        | the riser's via2 pad stood 0.075 um from the M4 drain's metal-2 lead   | both joined in one metal-2 block                           |
| Metal-3 area at via stacks (met3.6)              | a via2 and via3 stacked with no metal 3 of their own (OUT at M6, CZ at RZ, INN) | a 0.5 um metal-3 pad at each stack              |
| Metal-3 spacing on the OUT columns (met3.2)      | a via3 pad 0.01 um from the via stack of the drain below it           | via3 placed on the drain's via stack                       |
| D1 to INN rose from 1.9 to 2.5 fF                | INN moved to metal 3 over the pair, where it shared a layer with D1    | INN kept on metal 2 over the pair, metal 4 only to its port |
| D1 picked up 0.8 fF from OUT, no margin gained   | D1 moved to metal 4, which needed OUT's drop to run along the NMOS row | D1 kept on metal 3 and OUT's drop at M6                    |
| X and D1 no lower with the pair at 3.1 um pitch | the stripes' coupling fell less than the longer tracks added           | fingers moved onto one shared diffusion                    |
| D1 and X rose with half-length contacts (diffcov 50) | every via had to sit within 1.25 um of the row's centre, which crowded the tracks | full-length contacts with a metal-1 pad only at each via |
| Fault run of a copied configuration passed LVS   | its build command `make layout` writes build/layout, not the copy's layout path | the copy's fault builds with the same BUILD folder |

### 8.2 Drawing at the 20 um pitch

The failures below were met while the cell was redrawn at the column pitch.

| Failure                                          | Cause                                                                  | Fix                                                        |
|--------------------------------------------------|------------------------------------------------------------------------|------------------------------------------------------------|
| LVS found one extra pfet_01v8_lvt, gate on IB and both sides on VDD | the spare end fingers of rows 1, 5 and 9 shared the M0 column's poly, and a dummy is dropped only with every terminal on one net | the dummies' gates cut from the column and tied to VDD at the block ends, row 5 drawn with four fingers |
| Poly spacing in the cut column (poly.2)          | the generator's 0.13 um end caps of two rows 0.04 um apart in a 0.3 um gap | the gaps beside rows 1, 5 and 9 widened to 0.5 um     |
| Poly notch under the bridge to the M0 column (poly.2) | the narrowed column poly left a 0.02 um slot beside an end cap    | the column drawn at full finger width in the wide gaps     |
| Poly to diffusion at row 5 (Magic poly.4)        | the column poly's corner touched row 5's last stripe                   | the column poly stopped 0.1 um short of row 5              |
| NMOS row against the substrate taps (difftap.3, poly.5) | a device with a gate contact on one side only is centred on its poly, 0.155 um off its diffusion | NMOS devices placed 0.155 um higher           |
| Implant spacing between abutted copies (nsdm.1, psdm.1) | taps 0.2 um from the side edges put their implants 0.075 um from the edge | taps 0.32 um from the side edges, since taps run to the edge break the n-well enclosure of the cell alone (Magic diff/tap.10) |
| Tcl error: `track(RSTB)` is no array             | the OTA script left its loop variable `track` behind                   | loop rewritten, the integrator's array named `control`     |
| Contact spacing on the shared VDD rail (licon.2, ct.2, li.3) | row B's and the multiplexer's tap contacts overlapped on different grids | the rows abut without overlapping rails, 1.02 um taller |
| Metal-2 spacing at the TSEL jumper (m2.2)        | its via pad on the TSEL track stood 0.11 um from the multiplexer's COL line | multiplexer moved 0.05 um to the right                |
| Metal-3 spacing of jumpers and reference lines (m3.2) | via pads 0.33 um tall on 0.3 um lines at 0.6 um pitch             | jumpers at 0.65 um pitch, reference lines 0.35 um wide with turned vias |
| Metal-3 area at the VREFL via stack (m3.6)       | via2 and via3 stacked with no metal 3 of their own                     | a 0.5 um metal-3 pad                                       |
| Metal-4 spacing at BOT's via into the multiplexer (m4.2) | the VREFH drop stood 0.285 um from the via pad                  | drop moved to x 13.45                                      |
| Channel margins did not change after the redraw  | the channel simulates build/extracted/integrator1_merged.spice, which `make layout` does not renew | `make extracted` after `make layout`  |
| Channel stability at ss gave no value, the comparator off its decision in the operating point | with the first drawing's merged netlist the operating point left the comparator latch in its other state | none needed with this drawing, whose ss run holds the decision, but the bench's operating point stays a hazard |

### 8.3 Loop coefficient c above its row

With both integrators extracted, the coefficients bench read c = 2.552 at
tt, 2.541 at ss and 2.562 at ff, against the 2.45 to 2.55 of the project row
loop_c and about 2.50 with integrator1 as a schematic. The failure, its
cause and its fix are listed below.

| Failure                                          | Cause                                                                  | Fix                                                        |
|--------------------------------------------------|------------------------------------------------------------------------|------------------------------------------------------------|
| c 2.552 at tt and 2.562 at ff, a1 1.4 % below the schematic's | the routing added 2.9 fF a unit to Ci1 and 2.3 fF a unit to Cs1 | SUM ladder trimmed, metal-5 matching strap on TOP over each Cs1 unit |

In the charge transfer Ci1 is the capacitance from SUM and INN to PLATE and
OUT, together with TOP to PLATE and OUT, because TOP joins SUM in ph2. Cs1
is the capacitance from TOP to BOT. With 40 fF units the ratio of these
sums read 1.46 % below 1/5 in the extraction that had c at 2.552, and the
bench read a1 1.41 % below the schematic's at tt. The parts of the excess
are listed below. They come from copies of layout/integrator1.tcl, each
with one change, extracted outside the repository with the commands of
signoff's extraction and not simulated.

| Part                                                     | Net pair    | Capacitance (fF)   |
|----------------------------------------------------------|-------------|--------------------|
| One MIM unit alone, top plate fringe                     | top, bottom | 2.00               |
| Ci1 in the array, plates not joined                      | SUM, PLATE  | 21.7 (2.17 a unit) |
| SUM ladder, the two bars over the outer columns          | SUM, PLATE  | 2.8                |
| of which the four crossings of the strip gaps            | SUM, PLATE  | 2.3                |
| SUM ladder, the cross bars over the row 2 and 5 bridges  | SUM, PLATE  | 0.6                |
| S9, A to B inside the tgate cell                         | SUM, OUT    | 2.6                |
| TOP exit and staple                                      | TOP, PLATE  | 0.7                |
| OTA input                                                | INN, OUT    | 0.4                |
| Cs1 staple and bridge beyond the fringe of two units     | TOP, BOT    | 0.7                |

Even with no ladder at all the ratio would read 0.5 % low, because S9's
coupling and TOP to PLATE have no counterpart on Cs1. The ladder was
trimmed where that cost nothing else. The right bar stops at row 4, since
row 5 is joined by its cross bar (0.57 fF less), the row 2 and 5 bridges
moved to the strip end of the units, away from the cross bars (0.38 fF
less), and row 5 lost its left bridge, which lay under the TOP exit
(0.09 fF less on TOP to PLATE). The rest is matched by a metal-5 strap on
TOP over each Cs1 unit and its own strip, the same kind of metal-5 crossing
that the ladder makes over Ci1's strips. The strap's width sets its share,
as listed below for the trimmed ladder (extraction only). The 1.6 to 3.2 um
straps were tried with row 5's left bridge still in place, which moves the
ratio by 0.03 %.

| Strap width (um) | TOP to BOT (fF) | Ratio against 1/5 |
|------------------|-----------------|-------------------|
| none             | 4.68            | -1.20 %           |
| 1.6              | 5.26            | -0.60 %           |
| 2.4              | 5.39            | -0.46 %           |
| 3.2              | 5.51            | -0.33 %           |
| 4.72             | 5.77            | -0.05 %           |

The strap is drawn 4.72 um wide, the width of a unit's bottom plate. Each
attempt that went through `make layout extracted` and the benches is
listed below. The coefficients come from `signoff sim signoff/channel.toml
coefficients --corner tt`, and the margin is OTA1's reset loop from
`signoff sim signoff/channel.toml stability --corner ff`. The row before
the change holds the figures of the drawing at the 20 um pitch, whose
channel margin of 61.7 deg was taken from the earlier run and not repeated.

| Attempt                     | SUM-PLATE (fF) | SUM-OUT (fF) | TOP-BOT (fF) | a1      | a1_dac  | a2      | c, tt | Reset margin, ff (deg) |
|-----------------------------|----------------|--------------|--------------|---------|---------|---------|-------|------------------------|
| before the change           | 25.8           | 2.8          | 4.7          | 0.19668 | 0.19680 | 0.49708 | 2.552 | 61.7                   |
| 1, trimmed ladder and strap | 24.9           | 2.8          | 5.8          | 0.19949 | 0.19962 | 0.49707 | 2.516 | 61.71                  |

The coefficients of attempt 1 at every corner are listed below, with the
schematic's a1 from the same bench run with `--schematic`, which also puts
integrator2 on its schematic.

| Corner | a1      | a1, schematic | a1_dac  | a1_mismatch_pct | a2      | k2      | c     | c before |
|--------|---------|---------------|---------|-----------------|---------|---------|-------|----------|
| tt     | 0.19949 | 0.19949       | 0.19962 | -0.064          | 0.49707 | 0.12483 | 2.516 | 2.552    |
| ss     | 0.19973 | 0.19964       | 0.19987 | -0.073          | 0.49700 | 0.12460 | 2.509 | 2.541    |
| ff     | 0.19961 | 0.19968       | 0.19944 | +0.085          | 0.49722 | 0.12495 | 2.520 | 2.562    |

a1 now lies within 0.05 % of the schematic's at every corner. The rest of
c's distance from 5/2 is a2, which reads 0.3 % below integrator2's
schematic in these runs. The strap adds 2.7 fF to TOP, of which 1.2 fF is
to SUM, and the cell's own reset margin at ff reads 61.80 deg against 61.79
before. The crossings of the Crossings design note (ff_rc_high and the
others) and the model command were not run again on this drawing.
