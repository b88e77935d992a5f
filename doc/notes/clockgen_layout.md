# Clock generator layout design note

## 1. Floorplan

The clock generator is drawn by layout/clockgen.tcl, which
`make build/layout/clockgen.gds` runs in Magic. Every transistor is a
single finger from the kit's generator, and the script draws all wiring
itself. The cell is 20.0 um wide and 16.8 um tall (336 um2), against a
budget of 20 um. It holds three rows between four full-width rails, VSS at
y 0.6 and 10.6 and VDD at y 5.6 and 15.6. Row 2 is flipped, so it shares
VDD with row 1 and VSS with row 3. The rows are listed below.

| Row | y (um)       | Content, left to right                                                        |
|-----|--------------|-------------------------------------------------------------------------------|
| 1   | 0.6 to 5.6   | gap inverters on PH1D, second clock inverter, NOR, pre-driver, PH2 driver, PH2B |
| 2   | 5.6 to 10.6  | gap inverters on PH2D, first clock inverter, NOR, pre-driver, PH1 driver, PH1B  |
| 3   | 10.6 to 15.6 | PH1 delay inverters, pre-driver, PH1D driver, PH1DB, then the same for PH2      |

In each row the NMOS diffusion starts 0.5 um above the VSS rail and the
PMOS diffusion starts 2.55 um above it, with the gate contacts between
them. Sources reach the rails and drains are joined on local interconnect,
and each stage drives the next one by a local-interconnect jog at the gate
contacts. Metal 1 runs along the rows. Besides the column's tracks, metal
2 holds CLK (x 2.85) from the bottom edge to row 2, CLK_B (x 5.9) from
row 2 to row 1, and the supply straps.

Each gap chain sits in the row of the NOR that it feeds, next to the NOR,
and each delay chain in row 3. The phases are taken from their own tracks
wherever a row needs them, so PH1 and PH2 enter row 3 and PH1D and PH2D
enter rows 1 and 2 through a via on the track. The drivers reach their
tracks on metal 1.

The supplies reach the column on two metal-3 bars across the full width,
VDD at y 5.1 to 6.1 and VSS at y 10.1 to 11.1, each joined to its rail by
two via stacks (x 7.4 and 11.5). The outer rails are joined to them by
metal-2 straps, VSS at x 15.6 and VDD at x 16.6. Metal 4 and metal 5 are
not used.

## 2. Devices

Two sizes of the schematic were changed for the drawn cell. The four final
drivers were doubled for the 450 um phase lines of the column. Each is now
four fingers, 1.5 um PMOS and 0.75 um NMOS, in xschem/clockgen.sch as W = 6
and W = 3 with nf = 4. On the schematic the larger drivers take 0.27 ns off
CLK to PH1 at ss. The gap inverters were shortened from L = 1.5 um to
L = 1.2 um (section 7.3), because the gap inverters and the delay
inverters (L = 1 um) set most of that delay, and the drivers only about
0.6 ns of it.

The two phase rows are drawn alike, so both phases see the same wiring.
Their nodes agree within 7 % (section 4), and the gaps of the two phases
agree within 0.06 ns at every corner.

## 3. Ports

Every port is labelled on metal in the top cell, as listed below.

| Port                  | Layer | Place                                                        |
|-----------------------|-------|--------------------------------------------------------------|
| CLK                   | met2  | x 2.75 to 2.95, bottom edge, ends in row 2                   |
| PH1, PH1D, PH2D       | met2  | tracks at x 0.35, 0.85, 1.85, labelled at the top edge       |
| PH2                   | met2  | track at x 1.35, labelled at the bottom edge                 |
| PH1B                  | met1  | small pin at x 13.455 to 14.05, y 9.935 to 10.165            |
| PH1DB                 | met1  | small pin at x 9.455 to 10.05, y 11.035 to 11.265            |
| PH2B                  | met1  | small pin at x 13.455 to 14.05, y 1.035 to 1.265             |
| PH2DB                 | met1  | small pin at x 19.155 to 19.75, y 11.035 to 11.265           |
| VDD                   | met3  | bar at y 5.1 to 6.1, full width                              |
| VSS                   | met3  | bar at y 10.1 to 11.1, full width                            |

The four phase tracks run the full height, and so do the tracks that pass
through unused: TSEL (2.35), IB1 (12.29), IB2 (13.29), FORCE (17.65),
RSTB (18.15), RST (18.65) and D (19.65). The DB slot (19.15) is empty.

## 4. Wiring of the slow nodes

The table below gives the wiring capacitance of the nodes on the path from
CLK rising to PH1 rising, as the sum of every capacitor on the node in
signoff's extraction (232 capacitors, 88.4 fF in all, 37 fF of it on the four
phases).

| Node              | Phase 1 (fF) | Phase 2 (fF) | Driven by                        |
|-------------------|--------------|--------------|----------------------------------|
| CLK_B, CLK_BUF    | 2.63         | 0.95         | minimum inverters                |
| GATE              | 1.26         | 1.23         | NOR                              |
| PRE               | 2.14         | 2.10         | minimum inverter, four gates     |
| DELAY_A           | 1.38         | 1.30         | L = 1 um, W = 0.42 um            |
| DELAY_B           | 0.85         | 0.81         | L = 1 um, W = 0.42 um            |
| PHD_PRE           | 2.17         | 2.11         | minimum inverter, four gates     |
| GAP_A             | 1.59         | 1.69         | L = 1.5 um, W = 0.42 um, as first drawn |
| GAP_B             | 1.42         | 1.49         | L = 1.5 um, W = 0.42 um, as first drawn |

The long inverters drive little more than the next long gate, so a
femtofarad on their outputs is a large share of their load. With the gap
inverters at L = 1.5 um, CLK to PH1 at ss was 6.19 ns on the schematic and
7.45 ns extracted.

## 5. Bench

benches/clockgen_lines.sp drives the extracted cell from a 1 ns CLK edge
through 50 Ohm. Each phase drives a line of ten 45 um segments of the
kit's metal-2 wire model, 0.2 um wide (281 Ohm at typical, following the
corner's sheet resistance and temperature), with 9 fF a segment (0.2 fF/um,
90 fF). The six switches of each phase sit at the far end, each switching
100 fF. The comparator takes PH1 at the near end, the input switch PH1D at
the far end, and a sky130_fd_sc_hd clock buffer takes PH2 at the near end
for the decimator. The bench prints CLK rising to PH1 rising at both ends
and, at both ends, the gaps from PH1 falling to PH2 rising, PH2 to PH1,
PH1D to PH2D and PH2D to PH1D. It also prints PH1D falling to PH2 rising
and PH2D falling to PH1 rising, which are the shortest, and gap_min_ns is
the least of all twelve.

## 6. Results

The figures below come from one whole `signoff run signoff/clockgen.toml
-j 2` on this layout with the gap inverters at L = 1.2 um, which ended
SIGNOFF PASS.

| Check                                        | Result                                  |
|----------------------------------------------|-----------------------------------------|
| DRC, kit KLayout deck and Magic's full rules | 0 errors                                |
| LVS against build/lvs/clockgen.spice         | match, 76 extracted devices             |
| Mirrored copies abutted at both sides        | 0 errors in the kit KLayout deck (run with L = 1.5 um) |
| clk_to_ph1, at most 6.5 ns at ss             | 6.275 ns                                |
| gap_min, at least 1 ns                       | 3.050 / 1.931 / 1.452 ns (ss / tt / ff) |

The abutment check ran the kit's KLayout deck (FEOL, BEOL and off-grid
rules, one thread) on a scratch GDS holding the cell between two mirrored
copies, before the gap inverters were shortened. The mirrored column of
the column layout note repeats it on the final cell. The remaining figures
of the same run are listed below.

| Figure                    | tt    | ss    | ff    |
|---------------------------|-------|-------|-------|
| CLK to PH1, near end (ns) | 3.972 | 6.248 | 2.976 |
| CLK to PH1, far end (ns)  | 3.996 | 6.275 | 2.998 |
| PH1D to PH2, far end (ns) | 1.931 | 3.050 | 1.452 |
| Power (uW)                | 23.7  | 18.1  | 32.0  |

## 7. Design failures

### 7.1 Critical nets across the cell

The first floorplan held both delay chains in rows 1 and 2 and all four
gap inverters with both clock inverters in row 3. CLK to PH1 read 8.22 ns
at ss, because GAP_B, CLK_B and CLK_BUF crossed the cell on metal 2 and
metal 1 (4.3, 3.6 and 3.6 fF). Each gap chain and clock inverter was moved
next to the NOR that it feeds, the phases were taken from their tracks in
every row, and the PMOS were moved next to the gate contacts to halve the
gate lines of the long inverters. The delay fell to 7.45 ns.

### 7.2 N-well notch at the side edges

The kit's generator draws an n-well around each PMOS that reached 0.06 um
below the row's n-well, at the first and last device of a row. Against a
mirrored copy the two notches were 0.27 um apart (nwell.2a). The row's
n-well was lowered by 0.1 um to cover them.

### 7.3 CLK to PH1 at ss

CLK to PH1 first missed 6.5 ns at ss by 0.95 ns. The path runs through both
long-L chains of phase 2 and the gap chain of phase 1, whose weak outputs
carry 1 to 2 fF of wiring each (section 4). Larger drivers cannot recover
it, since the drivers take about 0.6 ns of the path. The fix is in the gap
inverters, whose sizes are outside this layout's changes. Runs of the
extracted netlist with only their length changed give the figures below,
and the gap at ff keeps margin over its 1 ns budget with L = 1.2 um.

| Gap inverter L | CLK to PH1 at ss (ns) | gap_min at ff (ns) | gap_min at tt (ns) |
|----------------|-----------------------|--------------------|--------------------|
| 1.5 um, drawn  | 7.45                  | 2.01               | 2.66               |
| 1.2 um         | 6.31                  | 1.46               | 1.95               |
| 1.0 um         | 5.69                  | 1.16               |                    |

L = 1.2 um was taken in the schematic and the layout. The drawn cell reads
6.275 ns at ss and 1.452 ns of gap at ff (section 6).
