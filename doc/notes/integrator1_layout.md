# Integrator 1 layout design note

## 1. Floorplan

The first integrator is drawn by layout/integrator1.tcl, which `make layout`
runs in Magic to write build/layout/integrator1.gds. Devices come from the
kit's Magic generators and everything else is painted by the script. The
cell is 110.2 um by 47.4 um (5218.1 um2 as signoff measures it) and holds
three blocks, listed below with their extents in the cell's own microns.

| Block            | x (um)         | y (um)          | Content                                               |
|------------------|----------------|-----------------|-------------------------------------------------------|
| Switch row       | 0 to 39.4      | 0 to 14.95      | input_mux, then S5 S6 S4 S2 S3 S9 S7 S8 at 3 um pitch |
| Capacitor array  | 0.9 to 46.1    | 17.6 to 46.4    | Cs1, Ci1 and 18 dummies, 6 columns by 5 rows          |
| OTA              | 46.6 to 108.7  | 0 to 44.5       | NMOS row and RZ, input pair, three mirror rows, CC    |

The switch row is built like a standard-cell row. Each cell has VSS with
substrate taps at the bottom, VDD with well taps at the top, and its NMOS
below its PMOS. Terminals come out on vertical metal-2 lines, and metal-3
tracks over the row join them. The enable line of each switch stops at
y 2.7, just above the row's lowest tracks. The input multiplexer is a row
of its own cells (two switch pairs, three inverters and two NANDs) joined
by metal-3 jumpers inside it. Metal 4 drops from the capacitor array into
the row for TOP, BOT, SUM and PLATE.

The OTA is stacked from the bottom as the NMOS row with RZ beside M6, the
input pair and three mirror rows, with CC above the right end of the
mirror. OUT and TAIL climb over their own drains on metal-3 columns, VDD on
a metal-3 column at the left edge, and IB joins the mirror's gate bars on
metal 1. The n-well of the switch row, a filler between the blocks and the
OTA's n-well form one n-well on VDD. Every substrate tap is on VSS. Well
taps lie at the bottom and top of the OTA's n-well, so that no PMOS is more
than 15 um from one.

## 2. Capacitor array

Every capacitor of the integrator is the same 4.32 um square MIM unit. The
plan below has row 0 at the bottom, with Cs1 (s) at the centre, Ci1 (i)
around it and dummies (d) on the edge.

| Row | Column 0 | 1 | 2 | 3 | 4 | 5 |
|-----|----------|---|---|---|---|---|
| 4   | d        | d | d | d | d | d |
| 3   | d        | i | i | i | i | d |
| 2   | d        | i | s | s | i | d |
| 1   | d        | i | i | i | i | d |
| 0   | d        | d | d | d | d | d |

Cs1 and Ci1 share the centroid of the array. Columns are 7.6 um apart and
rows 6 um, and the centre gap is 1 um wider. Top plates are joined on metal 4
and bottom plates on metal 3. TOP (metal 4) and BOT (metal 3) leave down the
centre gap 0.8 um apart, so that they add no overlap to Cs1. SUM leaves
down the gap left of unit (1, 4) on metal 4, and PLATE down the gap right of
it from the unit's metal-4 bottom-plate strip. Each dummy has its two plates
joined on metal 4, and the dummy ring is tied to the VSS rail at the left of
the row.

Metal 3 must stay 1.34 um from a MIM that it does not belong to (capm.11),
so the metal-3 exit (BOT) keeps at least 1.8 um from the units it passes.

## 3. Matching

The matched devices are arranged as listed below.

| Devices                | Arrangement                                                                         |
|------------------------|-------------------------------------------------------------------------------------|
| M1, M2 (input pair)    | twelve 5 um fingers on one diffusion, a b b a a b b a a b b a, a separate dummy at each end |
| M0, M5, M7 (PMOS mirror) | 21 units of two 4 um fingers in three equal rows of M7 M5 M7 M0 M7 M5 M7, a dummy at each row end |
| M3, M4 (NMOS mirror)   | one 2 um finger each, sources facing, between two dummies                           |
| Cs1, Ci1               | common centroid in the array above, inside a ring of dummies                        |

Every device row is symmetric about its centre, so each device of the pair
and of the mirrors has its centroid at the row's centre. The pair's fingers
share their contact stripes. Sources (TAIL) alternate with drains, which
are D1 between two M1 fingers and X between two M2 fingers, so each device
has three fingers with its source on the left and three with it on the
right. The shared stripes give each drain the junction area that the
schematic's nf = 6 assumes (4.35 um2), where separate fingers gave twice
that. The two end stripes are D1, which gives D1 5.8 um2.

M3 and M4 are kept as single 2 um fingers because splitting them would move
them to another model bin than the schematic's. Dummies carry the same size
as the fingers beside them, with gate, source and drain on their own rail
(VDD for PMOS, VSS for NMOS).

## 4. Amplifier wiring

The least stable loop is OTA1 in reset at ff (1.98 V, 85 C), so the OTA's
nets are routed by their effect on that loop. The table below gives the
phase margin that the extracted cell gains in that loop when every
capacitor on one node is deleted from the final netlist. D1 and X cost the
most for each femtofarad. OUT's coupling to CZ is in parallel with CC and
raises the margin, so it is left as the fringe of CC itself.

| Node                | Wiring (fF) | Margin gained without it (deg) |
|---------------------|-------------|--------------------------------|
| D1                  | 8.1         | 1.53                           |
| X                   | 9.4         | 1.35                           |
| OUT, all but CZ     | 42.4        | 1.15                           |
| SUM                 | 41.7        | 1.12                           |
| INN                 | 13.6        | 0.88                           |
| PLATE               | 49.0        | 0.85                           |
| TOP                 | 17.3        | 0.44                           |
| TAIL                | 17.4        | 0.33                           |
| OUT to CZ           | 12.5        | -1.95                          |

The routing follows from these figures:

- D1 crosses the pair on metal 3 at y 9.5, between X (metal 2, y 7.9) and
  TAIL (metal 2, y 11.5), and drops to M3 on its own column over a D1
  stripe.
- The pair's contact stripes carry no metal 1 apart from a pad under each
  via, and the mirror units carry metal 1 only around their vias.
  Full-length metal-1 stripes beside the gates more than doubled the
  coupling of D1 and X to TAIL.
- M3 and M4 face each other with their sources, so VSS lies between D1 and
  X in the NMOS row.
- RZ lies in the NMOS row next to M6, so X needs only 14 um of metal 2 in
  that row. CZ climbs to CC on metal 4.
- OUT climbs over its own M7 drains on four metal-3 columns, joins them on
  metal 4 at the lowest mirror row and drops on metal 4 to M6. It reaches
  the switch row on metal 4 at y 1.7.
- TAIL climbs over the two M5 columns and meets the pair's TAIL track.
  Its coupling to the supplies costs little (0.1 deg for 23 fF in the first
  pass).
- INN runs on metal 4 from its port to the pair, and on metal 2 only across
  the gate contacts.

Much of the remaining wiring belongs to the devices themselves: the
contact stripes of the pair beside their own gates, the drains of M7 beside
their gates (OUT to IB, 11.5 fF), the fringe of each MIM top plate over its
bottom plate (SUM to PLATE, 24.4 fF) and the switches' terminal lines.

## 5. Ports

Every port is labelled on metal in the top cell, in the order of the
subcircuit. Most leave the bottom edge as metal-2 leads, as listed below.
INN and SUM are 1 um apart between the switch row and the OTA, so that the
channel joins them with a short strap.

| Port                                        | Layer | Place                                  |
|---------------------------------------------|-------|----------------------------------------|
| COL TBUS VREFH VREFL VCMI VCMO PH1 PH2 PH2D D DB RST RSTB | met2 | leads at the bottom edge, y -1.0 to 1.6 |
| TSEL, PH1D                                  | met3  | multiplexer jumpers at x 8.6 and 6.6   |
| OUT                                         | met4  | x 60.0 to 60.4, y 1.7                  |
| INN                                         | met4  | x 42.5 to 42.9, y 12.3                 |
| SUM                                         | met3  | x 41.1 to 41.5, y 12.3                 |
| IB                                          | met2  | x 47.5 to 47.8, y 19.7                 |
| VDD, VSS                                    | met1  | row rails at y 14.2 and y 0            |

## 6. Results

The figures below come from `signoff run` and `signoff extract` on the GDS
that this script writes, and from the stability bench of the channel with
that layout. The configurations were copies of signoff/integrator1.toml and
signoff/channel.toml that differ from them only in the layout path. The
first pass is the layout as it stood before the changes of sections 3 and 4.

| Check                                   | First pass                     | Second pass                    |
|-----------------------------------------|--------------------------------|--------------------------------|
| DRC, kit KLayout deck and Magic's full rules | 0 errors                  | 0 errors                       |
| LVS against build/lvs/integrator1.spice | match                          | match                          |
| Cell area                               | 5476.5 um2                     | 5218.1 um2                     |
| Extracted netlist                       | 22147 bytes, 153 devices, 294 capacitors | 21855 bytes, 153 devices, 283 capacitors |
| Wiring capacitance, all nets            | 651.5 fF                       | 574.5 fF                       |
| Planted fault ci1_staple_missing        | LVS fails, as it must          | LVS fails, as it must          |

The phase margins are listed below in degrees. Each is the least of the
hold, transfer and reset loops of OTA1, and in every case the least is the
reset loop. The rows at 1.60 V come from `signoff sim` with
`--at vdd=1.60`. The channel's OTA2 loops do not depend on this cell's
wiring and read 74.86, 84.23 and 67.37 deg both times. With no wiring at
all (`--schematic`) the cell's bench reads 65.02 deg at ff.

| Bench                                   | Corner          | First pass | Second pass |
|-----------------------------------------|-----------------|------------|-------------|
| integrator1 stability                   | tt              | 63.75      | 68.50       |
|                                         | ss              | 77.10      | 81.93       |
|                                         | ff              | 56.57      | 61.13       |
|                                         | ff at 1.60 V    | 57.00      | 61.39       |
| channel stability, OTA1                 | tt              | 63.74      | 68.49       |
|                                         | ss              | 76.89      | 81.69       |
|                                         | ff              | 56.63      | 61.21       |
|                                         | ff at 1.60 V    | 57.07      | 61.47       |

The wiring capacitance of the sensitive nodes is listed below, as the sum of
every capacitor on the node in the extracted netlist.

| Node  | First pass (fF) | Second pass (fF) | Largest parts after (fF)                 |
|-------|-----------------|------------------|------------------------------------------|
| OUT   | 81.0            | 54.9             | CZ 12.5, IB 11.5, VSS 11.3, VDD 8.7      |
| TAIL  | 50.4            | 17.4             | IB 5.5, VDD 4.8, INN 2.7, VCMI 1.6       |
| X     | 20.1            | 9.4              | VSS 3.4, VCMI 2.2, VDD 1.0, OUT 0.9      |
| D1    | 14.9            | 8.1              | VSS 2.1, INN 1.8, VDD 1.6, TAIL 0.8      |
| SUM   | 43.1            | 41.7             | PLATE 24.4, VSS 6.7, TOP 3.7, OUT 2.8    |
| INN   | 14.9            | 13.6             | VDD 5.0, TAIL 2.7, D1 1.8, VCMI 1.5      |
| TOP   | 19.7            | 17.3             | BOT 5.0, SUM 3.7, VCMI 2.8, VSS 1.9      |
| PLATE | 50.4            | 49.0             | SUM 24.4, VSS 12.8, VCMO 2.7, OUT 2.7    |

Most of SUM to PLATE and TOP to BOT is the fringe of the top plate over the
larger bottom plate of each unit, 2.4 and 2.6 fF a unit. Both capacitors see
it alike, so the ratio of Cs1 to Ci1 moves by 0.4 %.

## 7. Failures met

The failures below were met while the layout was drawn, each with its cause
and its fix. The last eight rows come from the second pass, which cut the
parasitics.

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
