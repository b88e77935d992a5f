# Integrator 2 layout design note

## 1. Floorplan

The second integrator is drawn by layout/integrator2.tcl, which `make layout`
runs in Magic to write build/layout/integrator2.gds. It places the shared
OTA cell and the switch cells of the column and draws everything else
itself. The cell is 20.0 um wide, the column pitch, and 149.4 um tall
(2988 um2), against a budget of 180 um. Blocks are stacked in signal order
with the OTA at the bottom, as listed below in the cell's own microns.

| Block           | x (um)       | y (um)           | Content                                                   |
|-----------------|--------------|------------------|-----------------------------------------------------------|
| OTA             | 0 to 20.0    | 0 to 60.0        | the column's OTA cell, OUT and IB leads at the bottom edge |
| Junction        | 0 to 20.0    | 60.0 to 61.9     | INP, OUT and SUM jogs, the INN and SUM ports, VDD crossing |
| Capacitor array | 2.5 to 17.5  | 61.9 to 105.55   | 21 units of 25 fF, 3 columns by 7 rows                     |
| Row C           | 0 to 20.0    | 106.05 to 121.0  | S2 S3 S9 S7 S8                                             |
| Row B (flipped) | 0 to 20.0    | 119.98 to 134.93 | SD1 S1B SD2 S4                                             |
| Row A           | 0 to 20.0    | 134.45 to 149.4  | SA1 SA2 S1A SB1 SB2, the shared lines                      |

Each switch row holds five 3 um slots at x 4.27, 7.27, 10.27, 13.27 and
16.27, so that every terminal line of the switch cells stays between the
control bands (x 2.6 to 17.4). Row B is placed upside down, so it shares
its VSS rail with row A and its VDD rail with row C, and the three rows
take 43.35 um. Terminals of two rows that meet across a shared rail at the
same x are joined by a straight metal-2 link (EARLY, HALF and LATE between
rows A and B, VCMO between rows B and C). Within a row, terminals are joined
by metal-3 jumpers. Each switch's enable input is reached by a metal-3
jumper from its track in the control band.

The eight control tracks run on metal 2, 0.20 um wide, over the full height
at the centres of the column floorplan (PH1 0.35, PH1D 0.85, PH2 1.35, PH2D
1.85, RSTB 18.15, RST 18.65, DB 19.15, D 19.65). The slots at 2.35 and 17.65
are left empty. Apart from the tracks, no metal 2 lies at x < 2.6 or
x > 17.4. The left gap of the rows (x 2.6 to 3.7) carries VSS (x 2.76) and
VDD (x 3.18) on metal 2 through every row and down under the array. VSS
reaches the OTA's rail at y 53.97. VDD crosses under the array on metal 1
at y 61.2 and drops on metal 2 at x 17.1 onto the OTA's VDD strap of its
upper pair dummy at y 50.3, below the OTA's VSS rail.

## 2. Capacitor array

Every capacitor is the same 3.39 um square MIM unit (25 fF), turned so that
its bottom-plate contact strip lies above it. A unit is then 3.79 um wide
and 5.25 um tall. The plan below has row 0 at the top, with Cs2 (s) and
Cd2 (c) in the centre column, Ci2 (i) in the edge columns and dummies (d)
in the outer rows and beside Cd2.

| Row | Left (x 4.395) | Centre (x 10.0) | Right (x 15.605) |
|-----|----------------|-----------------|------------------|
| 0   | d              | d               | d                |
| 1   | i              | s               | i                |
| 2   | i              | s               | i                |
| 3   | d              | c               | d                |
| 4   | i              | s               | i                |
| 5   | i              | s               | i                |
| 6   | d              | d               | d                |

Rows are 6.4 um apart, which keeps each MIM 1.35 um from the strip of the
unit below it (capm.11 asks 1.34 um of foreign metal 3). The column gaps
are 1.815 um, so the edge columns keep 2.5 um from the side edges.

The top plates reach four metal-4 lines in the column gaps: SUM at x 6.68
and 13.32 beside the edge columns, TOP at x 7.715 and 12.285 beside the
centre column. Each plate has a tab towards its own line, so no tab crosses
another net's line. The TOP lines are joined above the array and the SUM
lines below it. The bottom plates reach metal 2 under the array through a
via in the strip, clear of the MIM. BOT runs at x 11.45 and BOTD at x 9.0
up to row B, PLATE at x 5.2 and x 16.0, joined on metal 1 under the top
dummy row and entering S8 from below. OUT (x 10.54) and VCMI (x 4.0) pass
under the array on metal 2 into S9 and S2 from below. Under the array all
these lines are shielded from the top plates by the bottom plates. Each
dummy has its top plate joined to its strip on metal 4. The dummy rows are
joined on their bottom plates, and the dummies reach the VSS line at x 2.76
(the right dummy of row 3 by a metal-1 strap).

## 3. Matching

The matched devices are arranged as listed below.

| Devices                  | Arrangement                                                                 |
|--------------------------|-----------------------------------------------------------------------------|
| Cs2, Cd2, Ci2            | common centroid on the array's centre unit, dummy rows above and below      |
| Cs2 (4 units)            | centre column, rows 1, 2, 4 and 5                                           |
| Ci2 (8 units)            | edge columns, rows 1, 2, 4 and 5                                            |
| Cd2 (1 unit)             | the centre unit, a dummy at each side                                       |
| OTA pair, mirrors        | as drawn in the OTA cell: two pair rows a b b a a b over b a a b b a with a dummy at each end, nine mirror rows with dummies at the block ends, M3 and M4 between two dummies |

Cs2 and Ci2 are each symmetric about the array's centre in x and in y, and
Cd2 lies on that centre. The unit's own fringe from its top plate to the
wider bottom plate is 1.66 fF on each Ci2 unit. On Cs2 the TOP to BOT
coupling is 2.0 fF a unit, because its plates have tabs on both sides and
face two TOP lines. The charge ratio a2 = (Cs2 + C(TOP, BOT)) / (Ci2 +
C(SUM, PLATE) + C(SUM, OUT)) is 108.0 / 216.0 fF, within 0.1 % of 1/2. The
model command measures a2 = 0.4966 and Cd2 / Ci2 = 0.1268 at ss with this
cell extracted (section 6).

## 4. Wiring of the sensitive nodes

The least stable loop of OTA2 is its reset loop at ff (1.98 V, 85 C). The
table below gives the wiring capacitance of each node, as the sum of every
capacitor on it in the extracted netlist, and the margin that the reset
loop at ff gains when every capacitor on that node is deleted. The margins
come from `signoff sim ... stability --corner ff` on copies of the
extracted netlist, each named by `extracted` in a scratch configuration
(66.70 deg with nothing deleted). Deleting all
of OUT lowers the margin by 0.42 deg, because its coupling to CZ lies in
parallel with CC.

| Node            | Wiring (fF) | Largest parts (fF)                       | Margin gained without it (deg) |
|-----------------|-------------|------------------------------------------|--------------------------------|
| D1              | 8.6         | INN 2.7, VSS 1.6, VDD 1.4, TAIL 1.3      | 2.15                           |
| X               | 11.4        | VSS 3.4, VCMI 2.2, VDD 1.4, TAIL 1.3     | 1.72                           |
| OUT, all but CZ | 47.5        | IB 12.8, VDD 9.2, VSS 6.5, BOT 5.1       | 1.81                           |
| OUT to CZ       | 13.0        |                                          | -2.23                          |
| INN             | 13.6        | VCMI 3.5, D1 2.7, VDD 2.7, TAIL 1.8      | 1.27                           |
| SUM             | 36.4        | PLATE 13.3, TOP 7.9, VSS 7.9, OUT 2.7    | 1.08                           |
| TOP             | 28.0        | BOT 8.0, SUM 7.9, VSS 3.7, VCMI 2.6      | 0.82                           |
| PLATE           | 44.4        | VSS 13.8, SUM 13.3, VCMI 3.2, OUT 2.9    | 0.65                           |
| TAIL            | 19.4        | IB 5.8, VDD 4.1, OUT 2.9, VCMI 1.9       | 0.61                           |
| BOT             | 33.2        | TOP 8.0, OUT 5.1, VSS 4.4, HALF 3.2      | 0.53                           |
| BOTD            | 21.2        | BOT 3.0, VSS 2.9, LATE 2.7, EARLY 2.6    |                                |

D1, X and TAIL are the OTA cell's own, and so is most of INN. The
integrator's share follows from the floorplan:

- S3, S9, S7 and S8, which join TOP, SUM, OUT and PLATE, sit in row C next
  to the array. OUT, PLATE and VCMI enter their switches from below on
  straight metal-2 lines, and SUM and TOP drop from their metal-4 lines
  onto short row-C jumpers.
- OUT leaves the OTA on its metal-3 riser at x 16.4 and jogs at y 60.5 to
  x 10.54, where it climbs under the centre column to S9.
- BOTD is kept under the centre column and away from the TOP lines, since
  any TOP to BOTD coupling adds to Cd2 directly.
- Every sensitive node keeps 2.5 um from the side edges and crosses the
  control bands nowhere.

## 5. Ports

Every port is labelled on metal in the top cell, in the order of the
subcircuit, as listed below.

| Port                        | Layer | Place                                                      |
|-----------------------------|-------|------------------------------------------------------------|
| IN                          | met2  | x 9.82 to 10.18, top edge (S1A's terminal line)            |
| VREFH, VREFL, VCMI, VCMO    | met3  | full-width lines at y 147.15, 146.45, 145.05, 145.75       |
| OUT                         | met2  | x 9.87 to 10.13, bottom edge (the OTA's lead)              |
| INN                         | met3  | x 3.85 to 4.15, top of the OTA's INN riser at y 60.0       |
| SUM                         | met4  | x 5.4 to 5.8, y 60.3 to 60.6, 1.25 um from INN             |
| PH1 PH1D PH2 PH2D D DB RST RSTB | met2 | control tracks, labelled at the bottom edge           |
| IB                          | met2  | x 13.16 to 13.42, bottom edge (the OTA's lead)             |
| VDD                         | met1  | OTA rail at y 0.27 to 0.75; also row A's rail at the top   |
| VSS                         | met1  | row C rail at y 106.05 to 106.53; also rows A and B at y 134.45 |

VDD runs full width at both the bottom and the top edge, each over n-well,
so the blocks above and below abut VDD to VDD. The full-width VSS rails lie
inside the cell, at y 106.05 and 134.45 and in the OTA at y 53.73.

## 6. Results

The figures below come from `signoff run signoff/integrator2.toml`, from
`signoff extract signoff/integrator2.toml integrator2` and from
`signoff sim` runs as stated. Phase margins are in degrees and each is the
least of the hold, transfer and reset loops of OTA2, which in every case is
the reset loop.

| Check                                         | Result                                          |
|-----------------------------------------------|-------------------------------------------------|
| DRC, kit KLayout deck and Magic's full rules  | 0 errors                                        |
| LVS against build/lvs/integrator2.spice       | 79 devices and 19 ports match                   |
| Cell area                                     | 2988 um2, 20.0 um by 149.4 um                   |
| Extracted netlist                             | 148 devices, 434 capacitors, 697.9 fF of wiring |
| Same, fingers merged (`make extracted`)       | 91 devices, 434 capacitors                      |
| Planted fault cd2_via_on_cs2                  | LVS fails, as it must                           |
| Mirrored copies abutted at both sides         | 0 errors in the kit KLayout deck                |
| integrator1 stacked above, both mirrored      | 0 errors in the kit KLayout deck                |

The abutment checks ran the kit's KLayout deck (FEOL, BEOL and off-grid
rules, one thread) on scratch GDS files that hold the cell between two
mirrored copies, and the same with the current integrator1 cell stacked on
top of each copy.

The phase margins of OTA2 are listed below. The schematic rows use
`--schematic`, whose netlist leaves out the OTA's wire estimates.

| Bench                                              | tt    | ss    | ff    |
|----------------------------------------------------|-------|-------|-------|
| integrator2 stability, extracted (`signoff run`)   | 73.96 | 83.46 | 66.70 |
| integrator2 stability, extracted with merged fingers |     |       | 66.69 |
| integrator2 stability, schematic                   | 78.34 | 87.78 | 70.81 |
| channel stability, OTA2, schematic                 | 77.13 | 86.47 | 69.72 |

The bench of this cell and the channel's stability bench differ by the
OTA's wire estimates alone: with the estimates put back into the schematic
netlist of the cell, the bench reads 69.64 deg at ff. The channel's OTA2
loops read 74.86, 84.23 and 67.37 deg while integrator2 still carried wire
estimates of its own.

The model command was run at ss (`signoff sim signoff/channel.toml model
--corner ss`) on scratch copies of the project in which the channel
configuration lists integrator2 with its merged extraction and the model
command leaves spice/integrator2.spice out of its decks. With this cell it
reads an INL of 0.481 LSB and an agreement of 1.688 LSB. With the planted
fault cd2_half_unit (Cd2 drawn 2.40 um square in the layout and the
schematic, built by `make lvs-views layout extracted`) Cd2 / Ci2 falls from
0.1268 to 0.0686 and the INL rises to 3.023 LSB, above its 1 LSB row.

## 7. Failures met

The failures below were met while the layout was drawn, each with its cause
and its fix.

| Failure                                               | Cause                                                                 | Fix                                                           |
|-------------------------------------------------------|-----------------------------------------------------------------------|---------------------------------------------------------------|
| Rail contacts "can't abut or partially overlap between subcells" | full-width row rails drawn over the switch cells' own rail contacts | rails drawn only where no switch cell brings its own          |
| Metal-3 area under 0.24 um2 (met3.6) in row B         | a control jumper's metal spanned only its track and its first input   | each jumper spans from its track to its farthest input         |
| Metal-3 spacing in row C (met3.2)                     | the OUT and PLATE jumpers met 0.21 um apart at one height             | PLATE jumper moved to y 5.0 of the row                         |
| Metal-2 spacing at the dummy ties (met2.2)            | VDD at x 3.16 stood 0.13 um from the VSS via pads at x 2.76           | VDD moved to x 3.18                                            |
| nsdm.1 and psdm.1 with mirrored copies abutted        | row-end taps 0.18 um from the side edges put their implants 0.11 um from the neighbour's | row-end taps 0.32 um inside the edges              |
| Stability bench 1.1 deg above the channel's at each corner | the LVS netlist of the cell leaves out the OTA's wire estimates  | none needed; the bench agrees within 0.1 deg with the estimates put back |
