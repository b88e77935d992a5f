# Roundel-column

Roundel-column is one column of a column-parallel ADC for a CMOS image sensor
on SKY130A at 1.8 V. A second-order incremental delta-sigma modulator converts
the pixel's reset level and then its signal level, 64 clock cycles each, and a
cascade-of-integrators decimator accumulates the reset conversion with
negative sign and the signal conversion with positive sign. The difference is
a 10-bit code of reset minus signal (digital correlated double sampling), and
the offsets of both integrators and the comparator cancel in it without trim.
A row takes 143 cycles, 14.3 us at 10 MHz. A production test mode converts a
tester-driven bus (TEST) and shifts out the raw comparator stream (BITS).

## 1. Block diagram

The channel contains the blocks below. Leaf cells are xschem schematics, the
integrators and the channel are SPICE above them, and the logic is
SystemVerilog. Both integrators are drawn by Magic Tcl scripts at the
column pitch of 20.0 um, and every deck and command that holds one
simulates its extracted netlist.

```
 COL  --+                      VREFH VREFL             VCMO
 TBUS --+-- input_mux --[Cs1]--+--[ota/Ci1]-- v1 --[Cs2, Cd2]--[ota/Ci2]-- v2 --> comparator --> d
           (TEST)              |               integrator2                        (StrongARM, SR)  |
                       VCMI 0.35 V   integrator1                                                   |
 CLK --------> clockgen --> ph1 ph1d ph2 ph2d to every switch                                      |
 IBIAS 10 uA --> bias (cascode mirrors) --> both OTAs                                              |
 START TEST BITS RESET_N --> column_ctrl --> rst, rst_n, force, tsel     decimator <---------------+
                                                                        --> CODE[9:0] VALID BITOUT
```

## 2. Results

The figures below come from `.ci/run` in a fresh clone at commit f0d5d82
(`signoff run signoff/channel.toml` and `signoff/integrator1.toml`,
2026-12-22), which ended SIGNOFF PASS on both. The run before it, at
a5c7a67, gave the same values.csv and failed only on the planted logic
fault, which the logic bench then read as a crash (logic note, section 2.9).
integrator1 is simulated from its extracted layout (capacitance only) in
every deck and command that holds it, the noise command excepted. The other
cells are schematics, netlisted from xschem with junction areas and
estimated wire loads, which is why signoff labels the rows "on the
schematic". Corners are tt (1.80 V, 27 C), ss (1.60 V, -20 C, resistors and
capacitors high) and ff (1.98 V, 85 C, low). The datasheet
(doc/datasheet.rst) gives the same figures with minimum, typical and maximum
over the corners, and the plots.

| Row                        | Limit           | Result                                | Where                  | Status      |
|----------------------------|-----------------|---------------------------------------|------------------------|-------------|
| Conversion error, tt alone | <= 1.5 % FS     | 0.74 % FS                             | tt                     | met         |
| Conversion error           | <= 1.5 % FS     | 0.74 / 0.56 / 0.81 % FS               | tt / ss / ff           | met         |
| Zero input                 | <= 2 LSB        | 0.31 / 0 / 0 LSB                      | tt / ss / ff           | met         |
| OTA gain over 0.9 V swing  | >= 60 dB        | 64.07 dB worst of 30 samples          | ss                     | met         |
| Comparator decision, 1 mV  | <= 20 ns        | 1.67 ns worst of 30 samples           | ss                     | met         |
| Phase margin, 6 loops      | >= 55 deg       | 68.5 / 81.7 / 61.2 deg                | tt / ss / ff           | met         |
| Input-referred noise       | <= 350 uV rms   | 202.5 uV rms, estimate                | ss, 85 C               | met         |
| Column power               | <= 360 uW       | 192.0 uW                              | tt                     | met         |
| Model agreement, code 512  | <= 3 LSB        | 0 / 0.25 / 1.45 LSB                   | tt / ss / ff           | met         |
| Model INL, 512 inputs      | <= 1 LSB        | 0.44 LSB (ideal loop 0.65 LSB)        | ss                     | met         |
| Logic bench, failed checks | 0               | 0                                     | RTL and model, Icarus  | met         |
| Reset test, unknown outputs | 0              | 0                                     | Icarus                 | met         |
| Flow, routing and DRC      | 0               | 0 violations                          | OpenROAD, sky130hd     | met         |
| Slack, 5 % derate, 20 MHz  | >= 0 ns         | 0.364 ns slow, 0.193 ns fast          | routed                 | met         |
| Noise, stretch             | <= 250 uV rms   | 202.5 uV rms, estimate                | ss, 85 C               | met         |
| Error and zero at 20 MHz   | 1.5 % FS, 2 LSB | 1.09 % FS worst, 0 LSB                | tt, ss, ff             | met         |

The project adds rows of its own, listed below with their figures from the
same run.

| Row                                | Limit            | Result                                  | Where            |
|------------------------------------|------------------|-----------------------------------------|------------------|
| Conversion error and zero          | 1.5 % FS, 2 LSB  | 0.75 % FS, 0 LSB                        | ff, 1.60 V       |
| Zero input under mismatch          | <= 2 LSB         | 0.19 LSB worst of 10 samples            | ss               |
| Loop coefficient c (5/2 by design) | 2.45 to 2.55     | 2.522 / 2.515 / 2.527                   | tt / ss / ff     |
| OTA gain over 0.50 to 1.20 V       | >= 60 dB         | 65.32 dB worst of 90 samples            | tt, ss, ff       |
| Same, fast and hot at 1.60 V       | >= 60 dB         | 61.11 dB worst of 30 samples            | ff, 1.60 V       |
| Held levels of v1                  | 0.50 to 1.20 V   | 0.570 to 1.154 V                        | tt, ss, ff       |
| Held levels of v2                  | 0.50 to 1.20 V   | 0.678 to 1.105 V                        | tt, ss, ff       |
| integrator1 alone, phase margin    | >= 55 deg        | 68.5 / 81.9 / 61.1 deg, extracted       | tt / ss / ff     |
| integrator1 DRC, LVS, layout fault | clean, match     | clean, match, fault caught              | KLayout, Magic, Netgen |

The conversion error is the worst of four rows: 0.65, 0 and 0.35 V on COL
from a source-follower pixel, and 0.35 V on TBUS in test mode with COL held
at 0.45 V. Each expected code is computed from the input levels measured in
the same run. In the mismatch deck the reset conversion alone reads +2.1 to
-27.1 LSB from the ideal linear relation, which digital CDS removes. The
noise figure is an estimate from .noise and kT/C, because ngspice has no
periodic noise analysis, and its decks build the integrators from the leaf
cells. The power row adds the logic's 48.65 uW from its synthesised netlist.
Its routed netlist reads 56.72 uW (section 2.6.1 of the logic note), which
misses the plan's 40 uW budget for the logic but leaves the column at
200.0 uW.

Four planted faults are caught in the same run: miller_on_diode fails the
phase margin (6.97 deg), cd2_half_unit (Cd2 at half its unit) fails the
model's INL (2.77 LSB), decimator_updated_sum fails the logic bench (354
failed checks), and ci1_staple_missing fails integrator1's LVS. The rows still open and their reasons are listed in
`signoff/pending`. The design review table with its tests, and a design
note for each block, the model, the logic and the crossings of the supply,
temperature and passive ranges, are under doc/.

## 3. Use

On a fresh machine of this project's kind, from the repository root:

| Command        | What it does                                                       |
|----------------|--------------------------------------------------------------------|
| `make convert` | Builds everything and converts the four rows at the typical corner |
| `make test`    | Runs the unit tests of the measurement scripts and the logic tests |
| `make layout`  | Draws both integrators into build/layout (part of `make all`)     |
| `make extracted` | Extracts both integrators and merges their parallel fingers, for the channel runs (part of `make all`) |
| `make model`   | Runs the model command at the slow corner: block benches, one transistor row, agreement and INL |
| `make flow`    | Takes the logic through the stock OpenROAD flow into build/flow    |
| `make logic-power-routed` | Logic power of one row on the routed netlist, after `make flow` |
| `make crossings` | Runs the block benches at the crossings of the ranges (outside CI) |
| `make layout-png` | Redraws doc/integrator1_layout.png and doc/integrator2_layout.png from the built layouts |
| `make ci-budget` | Prints the core-seconds of every run of the last whole sign-off in build/signoff |
| `make plots`   | Redraws the datasheet plots from build/signoff/channel, after a whole `signoff run signoff/channel.toml` |

`make convert` prints the A3 value, the measured input levels of every row,
the worst conversion error and the zero reading. Its run folder is
`build/signoff/channel.sim.channel/spec/channel/tt`.

The project needs `signoff`, the sign-off command installed on the machine.
`.ci/run` builds, tests and runs `signoff run` on every configuration in
`signoff/`. Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

## 4. Run time

One channel run simulates 584 clock cycles with the logic in Icarus, on one
ngspice thread, with integrator1 extracted. The wall time of each long run,
read from its run folder while eight ran side by side on this 8-core
machine, is listed below with the wall time of the whole CI run (the
clean-clone run of 2026-12-22 at commit f0d5d82). The plan
allows 12 minutes a corner for the channel, 8 for the model, 5 for the flow
and 30 minutes for CI. The channel runs exceed the 12 minutes by up to two
minutes, because the extracted integrator1 adds some 280 capacitors to the
circuit (the schematic ran in 9 to 9.5 minutes).

| Run                                 | Wall time |
|-------------------------------------|-----------|
| channel, tt                         | 861 s     |
| channel, ss                         | 854 s     |
| channel, ff                         | 823 s     |
| channel, ff at 1.60 V               | 782 s     |
| model, each corner                  | 256 to 263 s |
| flow                                | 181 s     |
| planted faults (cd2_half_unit sets it) | 253 s  |
| CI, whole run on 8 cores (wall)     | 1558 s    |
| CI, whole run (user CPU)            | 10244 s   |

## 5. Repository

| Folder     | Content                                                |
|------------|--------------------------------------------------------|
| xschem/    | leaf cells: bias, ota, tgate, input_mux, comparator, clockgen |
| spice/     | integrator1, integrator2 and channel                   |
| layout/    | Magic Tcl scripts of the OTA, switch cells and both integrators, the finger merge and the PNG generator |
| rtl/       | column_ctrl, decimator and the top column_logic        |
| model/     | real-number model of the channel and its row testbench |
| flow/      | OpenROAD flow configuration, constraints and script    |
| benches/   | ngspice decks and the Tcl scripts of command benches   |
| signoff/   | configuration, the copied limits, the pending list     |
| tests/     | unit tests, logic tests, planted faults                |
| doc/       | datasheet, review table, design notes, plots and their generator |
