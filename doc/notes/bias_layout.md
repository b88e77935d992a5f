# Bias layout design note

## 1. Floorplan

The bias cell is drawn by layout/bias.tcl, which `make build/layout/bias.gds`
runs in Magic. It holds the cascode mirror of xschem/bias.sch: the reference
branch R0, MC0 and MN0, which takes the 10 uA of IBIAS, and the two output
branches MC1 with MN1 and MC2 with MN2, which sink 5 uA each from the IB
diodes of the two OTAs. The cell is 20.0 um wide and 13.5 um tall (270 um2)
against a budget of 20 um by 20 um. It is the lowest block of the column.
The table below lists its parts from the bottom up, in the cell's own
microns.

| Part                 | x (um)                     | y (um)         | Content                                                                                       |
|----------------------|----------------------------|----------------|-----------------------------------------------------------------------------------------------|
| VSS rail             | 0 to 20.0                  | 0.15 to 1.15   | metal-1 rail and substrate taps, metal-3 bar, four via stacks                                 |
| R0                   | 2.95 to 17.05              | 1.6 to 3.6     | three 10 um segments of res_high_po, 0.35 um wide, across the cell                            |
| Row B dummy contacts | 3.0 to 17.0                | 4.4 to 4.8     | NB and IB2 ends on local interconnect                                                         |
| Row B                | 2.99 to 17.02              | 4.95 to 6.95   | NB, MC0, NM, MN0, VSS, MN2, N2, MC2, IB2                                                      |
| Gap                  | 2.99 to 17.02              | 6.95 to 7.75   | gate poly of the four active columns, NM link                                                 |
| Row A                | 2.99 to 17.02              | 7.75 to 9.75   | IB1, MC1, N1, MN1, VSS, MN0, NM, MC0, NB                                                      |
| Gate lines           | 3.0 to 17.0                | 9.9 to 11.75   | NB gates and dummies at y 10.1, IBIAS gates at y 10.6, NB return at y 11.1, IB1 jog at y 11.6 |
| VDD bar              | 0 to 20.0                  | 12.25 to 13.25 | metal 3, alone                                                                                |
| Tap columns          | 0.32 to 1.0, 19.0 to 19.68 | 0.34 to 11.3   | substrate taps on VSS, at both side edges                                                     |

The metal-2 tracks of the column that pass through (PH2 1.35, TSEL 2.35,
CLK 2.85, FORCE 17.65, RSTB 18.15, RST 18.65 and D 19.65) run 0.20 um wide
over the full height and are not used here. Apart from them, all metal 2
lies between x 4.36 and 17.06. Every node of the mirror keeps at least
2.94 um from the side edges. Metal 4 and metal 5 are not used.

VDD has no device in this cell, so its bar stands alone and is labelled as
a port for the column's straps. The VSS bar reaches the metal-1 rail
through via stacks at x 4.5, 7.5, 12.5 and 15.5.

## 2. Devices and matching

Every transistor is one W = 2 um, L = 2 um finger of nfet_01v8, the unit of
the schematic. Each branch is a mirror unit in series with its cascode on
one diffusion, so each row is one diffusion of six gates at a pitch of
2.29 um (one kit device with nf = 6). The table below gives the gate
columns from left to right.

| Column | x (um) | Row A (upper) | Row B (lower) | Gate net       |
|--------|--------|---------------|---------------|----------------|
| 0      | 4.275  | dummy on IB1  | dummy on NB   | cut in the gap |
| 1      | 6.565  | MC1           | MC0           | IBIAS          |
| 2      | 8.855  | MN1           | MN0           | NB             |
| 3      | 11.145 | MN0           | MN2           | NB             |
| 4      | 13.435 | MC0           | MC2           | IBIAS          |
| 5      | 15.725 | dummy on NB   | dummy on IB2  | cut in the gap |

The two units of MN0 sit on one diagonal of columns 2 and 3, and MN1 and
MN2 on the other, so a linear gradient in x or y moves MN1 and MN2 by equal
and opposite amounts about MN0. The cascodes form the same cross-quad in
columns 1 and 4. The four active gate columns run unbroken through both
rows, so each gate net is one poly strip and needs no metal between rows.
The two NM stripes (row B at x 7.71, row A at x 12.29) are joined on local
interconnect across the gap, as MN0 and MC0 are single devices of two
fingers in the schematic. N1 and N2 are stripes of their own row and have no
metal.

Each row ends in a dummy finger on both sides. Both ends of a row are
signal stripes (IB1 and NB, or NB and IB2), so each dummy has its gate and
its outer stripe tied to the stripe beside it. A dummy with its gate on VSS
would connect two different nets and appear in LVS as an extra device. A
tied dummy has no gate-to-source voltage and loads its net only with its
junction and gate-to-substrate capacitance.

## 3. Level-shift resistor

R0 is 30 um of res_high_po, 0.35 um wide, drawn as three 10 um segments of
the kit generator (nx = 3) turned so that they run across the cell, and
joined in series at their heads on metal 1. IBIAS enters the lowest segment
at the right and NB leaves the top one at the left. xschem/bias.sch carries
the same three segments (R0A, R0B, R0C, L = 10 each) with the reason beside
them, so that the schematic and the extracted cell have the same three
heads. With three heads R0 is about 33 kOhm, and the level shift at 10 uA
is 328 mV at tt (354 mV at ss, 298 mV at ff). One 30 um segment put IBIAS
19 mV lower at tt (1.078 V against 1.097 V). LVS merges the series
segments on both sides, and bodies are not compared.

## 4. Ports

Every port is labelled on metal in the top cell, as listed below.

| Port  | Layer | Place                                                | Edge                   |
|-------|-------|------------------------------------------------------|------------------------|
| IBIAS | met2  | x 9.87 to 10.13                                      | bottom                 |
| IB1   | met2  | x 12.19 to 12.39, the IB1 track                      | top                    |
| IB2   | met2  | x 13.19 to 13.39, the IB2 track                      | top                    |
| VDD   | met3  | left end (x 0 to 0.6) of the bar at y 12.25 to 13.25 | both sides, full width |
| VSS   | met3  | left end (x 0 to 0.6) of the bar at y 0.15 to 1.15   | both sides, full width |

## 5. Results

The table below gives the checks of `signoff run signoff/bias.toml -j 2`,
which ended SIGNOFF PASS in 3.7 s of wall time.

| Check                                        | Result                                                                                |
|----------------------------------------------|---------------------------------------------------------------------------------------|
| DRC, kit KLayout deck and Magic's full rules | 0 errors                                                                              |
| LVS against build/lvs/bias.spice             | match, after series segments and parallel fingers are merged and tied dummies dropped |
| Cell area                                    | 270 um2, 20.0 um by 13.5 um                                                           |
| Extracted netlist                            | 12 MOSFETs (4 dummies), 3 resistors, 31.3 fF of wiring                                |
| Mirrored copies abutted at both sides        | 0 errors in the kit KLayout deck                                                      |
| Same, with a second such row stacked on top  | 0 errors in the kit KLayout deck                                                      |

The abutment checks ran the kit's deck (sky130A_mr.drc with FEOL, BEOL and
off-grid rules, one thread) on scratch GDS files holding the cell between
two copies mirrored about its side edges, and that row again abutted above.

The rows of the configuration are ib1_current and ib2_current, each the
output current within 10 % of 5 uA (4.5 to 5.5 uA) at every corner. The
bench is benches/bias_drawn.sp. It loads each output with the IB diode of
the OTA (M0 of xschem/ota.sch, pfet_01v8_lvt 24 / 3 in six fingers), which
alone sets the pin voltage. The output currents are listed below in uA.
Both outputs read the same to five digits.

| Run                                                        | tt     | ss     | ff     |
|------------------------------------------------------------|--------|--------|--------|
| Extracted, `signoff run signoff/bias.toml`                 | 5.0066 | 5.0024 | 5.0155 |
| Schematic, one 30 um R0, benches/bias.sp with whole OTAs   | 5.0073 | 4.9492 | 5.0614 |
| Schematic, three segments, benches/bias.sp with whole OTAs | 5.0066 | 4.9489 | 5.0592 |
| Schematic, three segments, benches/bias_drawn.sp           | 5.0066 | 4.9489 | 5.0592 |

The schematic rows come from `signoff sim ... bias --schematic`. The
extracted cell reads closer to 5 uA than the schematic at ss and ff. The
schematic describes MN0 and MC0 each as one device with nf = 2. In a
scratch copy of the ss run with both written as two nf = 1 units, as they
are drawn, the schematic reads 5.0023 uA, as the extraction does. Under
mismatch (`signoff sim signoff/bias.toml bias --corner tt --samples 30`,
extracted) IB1 reads 4.759 to 5.191 uA (sigma 0.098 uA) and IB2 4.718 to
5.216 uA (sigma 0.105 uA). Mismatch is not a row.

The bench also prints the node voltages below, in mV, from the extracted
cell.

| Figure                    | tt    | ss    | ff     |
|---------------------------|-------|-------|--------|
| Vds of MN1 and MN2, least | 273.3 | 292.2 | 252.5  |
| Vds of MN0 (NM)           | 271.0 | 291.9 | 248.5  |
| Vds of MC1 and MC2, least | 919.6 | 549.4 | 1287.6 |
| Level shift across R0     | 327.6 | 353.6 | 298.4  |
| IB pins, lower (V)        | 1.193 | 0.842 | 1.540  |

## 6. Failures met

The failures below were met while the cell was drawn and configured, each
with its cause and its fix.

| Failure                                                  | Cause                                                                                                                            | Fix                                                                                                                                              |
|----------------------------------------------------------|----------------------------------------------------------------------------------------------------------------------------------|--------------------------------------------------------------------------------------------------------------------------------------------------|
| rpm.3 + rpm.7 in Magic, two places at y 4.2              | row B's dummy gate contacts stood under 0.4 um from R0's implant                                                                 | both rows moved 0.3 um up                                                                                                                        |
| benches/bias.sp voided on the extracted cell             | it reads Vds and Vdsat of each device by name, and the extraction renumbers them (`no such device or model name m.xdut.xmc0...`) | benches/bias_drawn.sp reads node voltages instead                                                                                                |
| Both rows failed with the OTA listed as a schematic cell | `ota has no layout yet; met on the schematic`: a row whose bench holds a cell without layout stays on the schematic              | the bench loads the outputs with the OTA's IB diode, which is the whole of the OTA's DC load on IB (same pin voltage and current to five digits) |

