# Column layout design note

## 1. Floorplan

The column is the channel cell, drawn by layout/column.tcl, which
`make build/layout/channel.gds` runs in Magic. The script reads the GDS of
the five drawn blocks unchanged and stacks them in signal order, from the
logic's edge to the pixel array's edge. It then draws what crosses the
blocks: the straps across the pitch, the spines that tie each block to
them, IB1 past integrator2, both INN to SUM joins and a guard band. The
cell is 20.0 um wide and 352.7 um tall (7,053 um2), within the 450 um that
the analog column may take. The stack is listed below.

| Block       | y (um)          | Height (um) | Budget (um) |
|-------------|-----------------|-------------|-------------|
| guard band  | 0.0 to 4.0      | 4.0         |             |
| bias        | 4.0 to 17.5     | 13.5        | 20          |
| clockgen    | 17.5 to 34.3    | 16.8        | 20          |
| comparator  | 34.3 to 53.9    | 19.6        | 25          |
| spacer      | 53.9 to 56.9    | 3.0         |             |
| integrator2 | 56.9 to 206.3   | 149.4       | 180         |
| integrator1 | 206.3 to 352.7  | 146.4       | 175         |

Every block keeps the metal-2 tracks of the column at the same x, so the
phases, D, DB, RST, RSTB, TSEL, FORCE and the bias lines join by abutment.
The guard band and the spacer carry the tracks that pass them. TSEL has no
track of its own in integrator2 and is drawn past it at x 2.35. The
complements of the phases stay inside the clock generator, because every
switch driver makes its own.

| Track | x (um) | Runs                                             |
|-------|--------|--------------------------------------------------|
| PH1   | 0.35   | clock generator to the top                       |
| PH1D  | 0.85   | clock generator to the top                       |
| PH2   | 1.35   | bottom edge to the top                           |
| PH2D  | 1.85   | clock generator to the top                       |
| TSEL  | 2.35   | bottom edge to integrator1's multiplexer         |
| CLK   | 2.85   | bottom edge to the clock generator               |
| IB1   | 12.29  | bias to the spacer, then metal 4 at x 18.2       |
| IB2   | 13.29  | bias to integrator2                              |
| FORCE | 17.65  | bottom edge to the comparator                    |
| RSTB  | 18.15  | bottom edge to the top                           |
| RST   | 18.65  | bottom edge to the top                           |
| DB    | 19.15  | comparator to the top                            |
| D     | 19.65  | bottom edge to the top                           |

## 2. Guard band

A substrate tap on VSSA runs along the logic's edge at y 0.9, and an
n-well ring on VDDA at y 2.6 above it. Both run the full width, so the
bands of abutted columns form one guard along the row between the analog
columns and the logic. The taps keep 0.32 um inside the side edges, as in
the integrators.

## 3. Straps

Every reference and supply crosses the pitch on metal 5, edge to edge, so
the straps of abutted columns form one line along the row. They lie where
metal 5 is free: under the lower blocks, over OTA1 and over integrator1's
multiplexer. integrator1's Ci1 ladder fills metal 5 over its array, and
metal 4 at its margins carries its own lines, so no line can run between
the straps over OTA1 and those at the top. VREFH, VREFL and VCMO are
therefore in two pieces within one column, and VSSA in three, each piece
with its own strap. The row's straps join them, and signoff's LVS takes
them as joined ports. The straps are listed below.

| Strap     | Net   | y (um)          | Width (um) | Feeds                                       |
|-----------|-------|-----------------|------------|---------------------------------------------|
| VSSA      | VSSA  | 0.3 to 22.2     | 21.9       | guard tap, VSS bars of the lower blocks     |
| VDDA      | VDDA  | 23.8 to 46.3    | 22.5       | n-well ring, VDD bars, integrator2's lower rail |
| VCMO_LOW  | VCMO  | 47.9 to 51.1    | 3.2        | comparator INN                              |
| VCMO      | VCMO  | 207.9 to 211.1  | 3.2        | integrator2's VCMO line                     |
| VREFL     | VREFL | 212.7 to 219.9  | 7.2        | integrator2's VREFL line                    |
| VREFH     | VREFH | 221.5 to 228.7  | 7.2        | integrator2's VREFH line                    |
| VSSA_MID  | VSSA  | 230.3 to 233.5  | 3.2        | integrator2's VSS                           |
| VCMI      | VCMI  | 235.1 to 238.3  | 3.2        | integrator2's and integrator1's VCMI lines  |
| VDDA_UP   | VDDA  | 239.9 to 247.1  | 7.2        | integrator1's VDD margin line               |
| VSSA_UP   | VSSA  | 248.7 to 263.3  | 14.6       | integrator1's VSS margin line               |
| VREFL_TOP | VREFL | 330.3 to 335.9  | 5.6        | integrator1's VREFL line                    |
| VREFH_TOP | VREFH | 337.5 to 343.1  | 5.6        | integrator1's VREFH line                    |
| VCMO_TOP  | VCMO  | 344.7 to 346.3  | 1.6        | integrator1's VCMO line                     |
| VCMI_TOP  | VCMI  | 347.9 to 349.5  | 1.6        | integrator1's VCMI line                     |

The straps are as wide as the free metal 5 allows. Under the lower blocks
the supplies share the height below VCMO_LOW. Over OTA1 the risers of
VCMO, VREFL and VREFH must stay below 27.5 um above the boundary, where
OTA1's compensation capacitor starts on metal 4, so those three lie lowest
and the DAC references, which carry nearly all of a column's reference
current, take most of that height. At the top the straps fill the metal 5
between Ci1's ladder and the cell's edge, the DAC references again the
widest, because VCMO's and VCMI's risers can pass integrator1's metal 4
only above 136 um in its frame.

Each strap drops to the metal-3 line it feeds on a metal-4 riser with a
via at each end. A metal-5 line at x 7.0 to 8.6 joins VCMO_LOW to the VCMO
strap over OTA1, past integrator2, whose array has no metal 5.
integrator1's VCMI margin line is drawn down past its strap to
integrator2's VCMI line, so VCMI is one piece. The script
writes the straps' sizes beside the GDS (channel_straps.txt) for the
reference drop note.

## 4. Pins

The pins are listed below. Signals toward the logic leave at the bottom
edge on metal 2, the column line and the test bus enter at the top, and
the straps' pins lie on metal 5 at the left edge.

| Pin   | Edge   | Layer | Position (um)                       |
|-------|--------|-------|-------------------------------------|
| COL   | top    | met2  | x 2.65 to 3.01                      |
| TBUS  | top    | met2  | x 15.65 to 16.01                    |
| IBIAS | bottom | met2  | x 9.87 to 10.13                     |
| PH2   | bottom | met2  | x 1.25 to 1.45                      |
| TSEL  | bottom | met2  | x 2.25 to 2.45                      |
| CLK   | bottom | met2  | x 2.75 to 2.95                      |
| FORCE | bottom | met2  | x 17.55 to 17.75                    |
| RSTB  | bottom | met2  | x 18.05 to 18.25                    |
| RST   | bottom | met2  | x 18.55 to 18.75                    |
| D     | bottom | met2  | x 19.55 to 19.75                    |
| VSSA  | sides  | met5  | straps at y 0.3, 230.3 and 248.7    |
| VDDA  | sides  | met5  | straps at y 23.8 and 239.9          |
| VCMO  | sides  | met5  | straps at y 47.9, 207.9 and 344.7   |
| VREFL | sides  | met5  | straps at y 212.7 and 330.3         |
| VREFH | sides  | met5  | straps at y 221.5 and 337.5         |
| VCMI  | sides  | met5  | straps at y 235.1 and 347.9         |

The strap positions are their lower edges. The LEF abstract
(build/layout/channel.lef, `lef write -hide`) carries these pins and
hides the rest of each layer under obstructions.

## 5. Checks

DRC of the column is clean in the kit's KLayout deck and in Magic's full
rules under signoff, and LVS matches build/lvs/channel.spice, which holds
every block's view and the channel subcircuit. The column between two
mirrored copies is DRC clean in the kit's KLayout deck (FEOL, BEOL and
off-grid rules, one thread), run once outside CI on a scratch GDS. The
planted fault ib1_via_missing leaves out the via onto integrator1's IB
pin, and LVS finds IB1 open.

## 6. Design failures

### 6.1 Block heights of zero

The first script read each block's labels with `findlabel` after `load`,
without a box in the cell. The command left the box where it was, so
every bar read integrator1's centre and the spines' vias landed in
integrator2's OTA. The script now selects the cell, clears the box first
and fails when no label is found.

### 6.2 Vias on integrator1's reference lines

integrator1's reference lines are 0.35 um of metal 3 at a 0.65 um pitch,
and a via3 landing of 0.38 um came 0.285 um from the next line. The vias
are turned, which gives a 0.32 um landing along the line.

### 6.3 A VSS lane beside integrator2's array

integrator2's VSS was first taken from its OTA's VSS track at x 2.76 on a
metal-4 lane at the left margin. The metal-3 landing came within 1.2 um of
a MIM bottom plate (capm.2b_a) and within 0.3 um of the OTA's INP riser.
VSS is taken instead from integrator2's row A rail at 134.69 um, where its
metal 2 leaves a gap at x 6.9, and rises on metal 4 to its own strap.

### 6.4 Guard taps at the side edges

The guard taps first ran edge to edge, and Magic found the n-well's
overlap of the n-tap at the side edges below 0.18 um (diff/tap.10). Both
taps keep 0.32 um inside the edges.

### 6.5 VCMI via beside the mirrored neighbour

The via that drops integrator1's VCMI line onto its strap first sat at
x 0.79, and its cut came 0.78 um from the mirrored neighbour's (via4.2).
It sits at x 0.82.

### 6.6 Reference straps narrower than the column allows

The first column drew every strap 1.6 to 3.4 um wide, which left 26 um of
metal 5 over OTA1 and most of it under the lower blocks unused. With the
charge of the CI run at commit ea6821c, VREFH and VREFL then had
120.8 mOhm a column and needed a tap every 84 columns. The straps now fill
the free metal 5 (section 3), which gives 45.3 mOhm and a tap every 138
columns with the same charge, and takes the supplies from 181 to
19.5 mOhm (VDDA) and 14.6 mOhm (VSSA) a column.
