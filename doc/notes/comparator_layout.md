# Comparator layout design note

## 1. Floorplan

The comparator is drawn by layout/comparator.tcl, which
`make build/layout/comparator.gds` runs in Magic. Every transistor is a kit
generator cell. The cell is 20.0 um wide, the column pitch, and 19.6 um
tall (392 um2), against a budget of 25.0 um. The StrongARM lies in the
upper half and the clock gate, SR latch and output buffers in the lower
half, with one VSS rail between them. The bands are listed below from the
bottom edge up, in the cell's own microns.

| Band                 | y (um)         | Content                                                         |
|----------------------|----------------|-----------------------------------------------------------------|
| Lower VDD rail       | 0.75 to 1.23   | n-tap and metal-1 rail, n-well from y 0.635                      |
| Logic PMOS           | 1.5 to 3.5     | clock gate, FORCE inverter, SA inverters, both NOR3, buffers     |
| Logic tracks         | 3.9 to 5.7     | five metal-1 tracks at a 0.45 um pitch, FORCE on metal 3 at 5.7  |
| Logic NMOS           | 6.2 to 7.2     | NMOS of the same gates, on the same poly columns                 |
| VSS rail and bar     | 7.55 to 8.35   | p-tap, metal-1 rail, metal-3 VSS bar                             |
| Tail                 | 8.4 to 9.2     | MTAIL, turned so that it is symmetric about the axis             |
| Input pair           | 9.6 to 14.4    | dummy, MINP, MINN, dummy on one diffusion                        |
| INN bar              | 15.0 to 15.45  | metal 3, full width                                              |
| Latch NMOS           | 15.25 to 16.25 | MNLP, MNLN                                                       |
| Latch PMOS           | 16.95 to 17.95 | MPLP, MPLN, with MPRP, MPDP and their mirrors outside them      |
| Upper VDD rail, bar  | 18.65 to 19.45 | n-tap, metal-1 rail, metal-3 VDD bar; n-well from y 16.6 to the top |

The upper n-well runs to the top edge, where it merges with the n-well
that integrator2 draws along its bottom edge. Every other layer keeps at
least half its spacing rule from all four edges, and the lower n-well
keeps 0.635 um from the bottom edge.

The lower VDD rail joins the upper one through a metal-2 strap 0.4 um wide
at x 2.6 to 3.0, between the TSEL track and the clock gate. The VSS rail
reaches its bar through five via stacks and the upper VDD rail through
six. Metal 4 and metal 5 are not used.

## 2. Matching

The StrongARM is mirror-symmetric about x = 10.0, with the P half (INP,
DRAIN_P, SA_P) on the left. The matched devices are placed as listed below.

| Devices             | Arrangement                                                                    |
|---------------------|--------------------------------------------------------------------------------|
| MINP, MINN          | one 4 by 0.5 um finger each, TAIL stripe on the axis, drains at x 9.21 and 10.79 |
| Pair dummies        | one finger of the same size at each end of the pair's diffusion, x 8.815 and 11.185 |
| MNLP, MNLN          | x 8.64 and 11.36, drains facing the axis                                        |
| MPLP, MPLN          | above the NMOS latch at the same x, gates joined on poly through the gap       |
| MPRP, MPRN          | x 7.6 and 12.4                                                                  |
| MPDP, MPDN          | x 6.6 and 13.4                                                                  |
| M4, M5 (SA inverters) | x 9.45 and 10.55 in the logic band, each reached by its SA node on metal 2 at x 8.86 and 11.14 |

Each dummy has both diffusion sides on its drain node and its gate on the
outer stripe too, so it is off (Vgs = 0) and signoff's LVS drops it as a
shorted dummy. A dummy with its gate on VSS is not dropped, because it
joins two different nets.

The latch gates are contacted above the P half (SA_N to the MPLP gate at
x 9.0) and below the N half (SA_P to the MNLN gate at x 11.0), so the two
cross connections pass each other on metal 1 without a crossing. This is
the one part of the StrongARM that is not mirror-symmetric. The other
departures from symmetry are the INP and INN risers (INP from the top edge
at x 10.0, INN from its bar at x 10.6) and the IB1 and IB2 tracks, which
pass over the N half at x 12.29 and 13.29, above MPRN and MPDN.

The sensitive nodes (pair gates, DRAIN_P, DRAIN_N, TAIL, SA_P, SA_N) lie
between x 6.2 and 13.8, at least 2.5 um from either side edge.

## 3. Pins

Every port of the subcircuit is labelled on metal in the top cell, as
listed below.

| Port  | Metal | Position (um)                    | Edge and track                                   |
|-------|-------|----------------------------------|--------------------------------------------------|
| INP   | m2    | x 9.87 to 10.13                   | top edge, under integrator2's OUT                |
| INN   | m3    | y 15.0 to 15.45, full width       | bar; the column joins VCMO to it                 |
| CLK   | m2    | x 0.25 to 0.45                    | PH1 track, full height, labelled at the bottom   |
| FORCE | m2    | x 17.55 to 17.75                  | bottom edge, ends at y 5.8                       |
| Q     | m2    | x 19.55 to 19.75                  | D track, full height, labelled at the bottom     |
| QB    | m2    | x 19.05 to 19.25                  | DB track, from y 5.7 to the top edge            |
| VDD   | m3    | y 18.65 to 19.45, full width      | bar                                              |
| VSS   | m3    | y 7.55 to 8.35, full width        | bar                                              |

The tracks PH1D (0.85), PH2 (1.35), PH2D (1.85), TSEL (2.35), IB1 (12.29),
IB2 (13.29), RSTB (18.15) and RST (18.65) pass through on metal 2, 0.20 um
wide, over the full height. The CLK track slot (2.85) is left empty.

## 4. Results

The figures below come from `signoff run signoff/comparator.toml -j 2`
(section 5 gives the run), with the comparator extracted from this layout
(capacitance only) and the testbench benches/comparator.sp unchanged. The
schematic column is the same bench at ss without mismatch, run with
`signoff sim ... --schematic`.

| Figure, ss (1.60 V, -20 C)    | Extracted, 30 samples | Extracted, no mismatch | Schematic, no mismatch | Schematic, 30 samples (README) |
|-------------------------------|-----------------------|------------------------|------------------------|--------------------------------|
| Decision at 1 mV (ns)         | 1.99 to 2.13          | 2.05                   | 1.35                   | 1.33 to 1.67                   |
| Trip point (mV)               | -12.5 to 16.3         | 2.57                   | 0.00                   | -16.5 to 16.7                  |
| Trip point spread, 1 sigma (mV) | 8.3                 |                        |                        | 8.1                            |
| Power at 10 MHz (uW)          | 3.31 to 3.32          | 3.31                   | 2.14                   | 2.14 to 2.15                   |

The decision row is met with 2.13 ns worst (sample 3) against its 20 ns
limit and against 1.67 ns on the schematic. The cell is about 0.7 ns
slower and draws 1.2 uW more than the schematic, since the schematic
netlist carries no wiring capacitance. CLK_INT, the SR latch nodes and the
outputs carry 4 to 6.5 fF of wiring each, which the clock gate and the
latch charge every cycle.

The extracted wiring capacitance of the StrongARM nodes is listed below,
as the sum of every capacitor on the node in the extracted netlist.

| Node     | Wiring (fF) | Largest parts (fF)                          |
|----------|-------------|---------------------------------------------|
| SA_P     | 4.76        | VSS 1.16, VDD 0.99, DRAIN_P 0.80, SA_N 0.51 |
| SA_N     | 5.14        | VDD 1.47, VSS 0.83, DRAIN_N 0.72, IB1 0.57  |
| DRAIN_P  | 2.73        | VSS 0.83, SA_P 0.80, TAIL 0.40, VDD 0.24    |
| DRAIN_N  | 2.95        | VSS 0.83, SA_N 0.72, TAIL 0.40, INN 0.31    |
| TAIL     | 1.83        | VSS 0.47, DRAIN_P 0.40, DRAIN_N 0.40        |
| CLK_INT  | 6.42        | VDD 2.92, VSS 1.84, INN 0.33                |
| INP      | 1.78        | VDD 0.30, INN 0.27, VSS 0.24, SA_P 0.24     |
| INN      | 3.66        | VSS 1.02, VDD 0.47, CLK_INT 0.33            |

SA_N carries 0.38 fF more than SA_P, mostly its coupling to the IB1 track
and the cross connection that runs beside the VDD rail. Together with
DRAIN_N's coupling to the INN riser this gives the extracted cell a
systematic trip point of 2.6 mV at ss, which digital CDS removes like the
mismatch offset.

## 5. Sign-off

The whole run, `signoff run signoff/comparator.toml -j 2`, ended
SIGNOFF PASS (lock, DRC, LVS, PEX, spec and faults passed; LEF, rebuilt and
goals not applicable). It took 524 s wall and 1041 s of CPU, of which the
30 samples of the decision bench took 522 s. DRC is clean in the kit's
KLayout deck and in Magic's full rules, and LVS matches with the dummies
dropped.

The layout fault latch_cross_on_own_side (tests/faults/) draws the SA_N
riser above the latch PMOS row on the P half's own SA line, so the MPLP
gate joins SA_P. LVS must fail on it.

The side edges were checked once outside CI. Three copies, the cell
between two mirror images abutting it at x 0 and x 20, were run through
the kit's KLayout deck (sky130A_mr.drc, one thread, feol, beol and
offgrid) with no item reported. The same deck found 5 items when the
right copy overlapped by 0.25 um. With integrator2 placed on top of each
of the three copies, abutting at y 19.6, the deck again reported nothing.

## 6. Design failures

The failures met while drawing the cell, with their causes and fixes, are
listed below.

| Failure                                   | Cause                                                                 | Fix                                               |
|-------------------------------------------|-----------------------------------------------------------------------|---------------------------------------------------|
| LVS: four lvt NMOS in the layout, two in the schematic | the pair dummies had their gates on VSS, so they joined DRAIN_P or DRAIN_N to VSS and were not dropped | dummy gates tied on li to the outer drain stripe |
| DRC: metal-1 area (m1.6) at x 11.275, y 8.8 | the tail's unused right gate contact keeps only the generator's small pad | pad extended to 0.23 by 0.4 um              |
| Bench: unknown subcircuit tgate          | the decision bench loads Q and QB with tgate cells, which this configuration does not list | `[spice] include` of build/xschem/tgate.spice |
