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

The figures below come from `.ci/run` in a fresh clone with an empty HOME
at commit 9107581 (`signoff run signoff/channel.toml`,
`signoff/integrator1.toml` and `signoff/integrator2.toml`, 2026-12-22),
which ended SIGNOFF PASS on all three. Both integrators are simulated from
their extracted layouts (capacitance only, parallel fingers merged) in every
deck and command that holds them, the noise command included. The other
cells (bias, clock generator, comparator, transmission gates, input
multiplexer) are schematics, netlisted from xschem with junction areas and
estimated wire loads, which is why signoff labels the rows "on the
schematic". The wires between the blocks (phases, v1, v2, d, the bias
lines) are still estimates in spice/channel.spice until the column is
assembled. Corners are tt (1.80 V, 27 C), ss (1.60 V, -20 C, resistors and
capacitors high) and ff (1.98 V, 85 C, low). The datasheet
(doc/datasheet.rst) gives the same figures with minimum, typical and
maximum over the corners, and the plots.

| Row                        | Limit           | Result                                | Where                  | Status      |
|----------------------------|-----------------|---------------------------------------|------------------------|-------------|
| Conversion error, tt alone | <= 1.5 % FS     | 0.75 % FS                             | tt                     | met         |
| Conversion error           | <= 1.5 % FS     | 0.75 / 0.60 / 0.78 % FS               | tt / ss / ff           | met         |
| Zero input                 | <= 2 LSB        | 0 / 0 / 0 LSB                         | tt / ss / ff           | met         |
| OTA gain over 0.9 V swing  | >= 60 dB        | 64.07 dB worst of 30 samples          | ss                     | met         |
| Comparator decision, 1 mV  | <= 20 ns        | 1.67 ns worst of 30 samples           | ss                     | met         |
| Phase margin, 6 loops      | >= 55 deg       | 69.0 / 82.7 / 61.7 deg                | tt / ss / ff           | met         |
| Input-referred noise       | <= 350 uV rms   | 208.6 uV rms, estimate                | ss, 85 C               | met         |
| Column power               | <= 360 uW       | 205.6 uW                              | tt                     | met         |
| Model agreement, code 512  | <= 3 LSB        | 1.59 / 0.36 / 1.53 LSB                | tt / ss / ff           | met         |
| Model INL, 512 inputs      | <= 1 LSB        | 0.48 LSB (ideal loop 0.65 LSB)        | ss                     | met         |
| Logic bench, failed checks | 0               | 0                                     | RTL and model, Icarus  | met         |
| Reset test, unknown outputs | 0              | 0                                     | Icarus                 | met         |
| Flow, routing and DRC      | 0               | 0 violations                          | OpenROAD, sky130hd     | met         |
| Slack, 5 % derate, 20 MHz  | >= 0 ns         | 0.272 ns slow, 0.184 ns fast          | routed                 | met         |
| Noise, stretch             | <= 250 uV rms   | 208.6 uV rms, estimate                | ss, 85 C               | met         |
| Error and zero at 20 MHz   | 1.5 % FS, 2 LSB | 1.02 % FS worst, 0 LSB                | tt, ss, ff             | met         |
| integrator1 alone, phase margin | >= 55 deg  | 69.2 / 83.1 / 61.8 deg                | tt / ss / ff           | met         |
| integrator2 alone, phase margin | >= 55 deg  | 74.0 / 83.5 / 66.7 deg                | tt / ss / ff           | met         |

The project adds rows of its own, listed below with their figures from the
same run.

| Row                                | Limit            | Result                                  | Where            |
|------------------------------------|------------------|-----------------------------------------|------------------|
| Conversion error and zero          | 1.5 % FS, 2 LSB  | 0.86 % FS, 0.02 LSB                     | ff, 1.60 V       |
| Zero input under mismatch          | <= 2 LSB         | 0.22 LSB worst of 10 samples            | ss               |
| Loop coefficient c (5/2 by design) | 2.45 to 2.55     | 2.516 / 2.509 / 2.520                   | tt / ss / ff     |
| Input and DAC readings of a1       | within 0.3 %     | -0.06 / -0.07 / +0.08 %                 | tt / ss / ff     |
| OTA gain over 0.50 to 1.20 V       | >= 60 dB         | 65.32 dB worst of 90 samples            | tt, ss, ff       |
| Same, fast and hot at 1.60 V       | >= 60 dB         | 61.11 dB worst of 30 samples            | ff, 1.60 V       |
| Held levels of v1                  | 0.50 to 1.20 V   | 0.593 to 1.157 V                        | tt, ss, ff       |
| Held levels of v2                  | 0.50 to 1.20 V   | 0.690 to 1.075 V                        | tt, ss, ff       |
| Comparator decision, 20 MHz share  | <= 3 ns          | 1.67 ns worst of 30 samples             | ss               |
| CLK to PH1                         | <= 6.5 ns        | 5.88 ns                                 | ss               |
| Slack on the cold slow cells       | >= 0 ns          | 0.166 ns (d itself +11.97 ns)           | ss_n40C_1v60     |
| FORCE falls after PH1              | >= 0.2 ns        | 0.748 / 0.310 ns                        | ss / ff          |
| Comparator clock while FORCE falls | <= 0.2 V         | 1.0 mV at most                          | ss, ff           |
| Drawn integrators, DRC, LVS, layout faults | clean, match | clean, match, both faults caught   | KLayout, Magic, Netgen |

The conversion error is the worst of four rows: 0.65, 0 and 0.35 V on COL
from a source-follower pixel, and 0.35 V on TBUS in test mode with COL held
at 0.45 V. Each expected code is computed from the input levels measured in
the same run. In the mismatch deck the reset conversion alone reads -10.3 to
-34.0 LSB from the ideal linear relation, which digital CDS removes. The
noise figure is an estimate from .noise and kT/C, because ngspice has no
periodic noise analysis. It holds the kT/C that each reset leaves on Ci1
and Ci2 (36.2 uV of it). The power row adds the logic's 52.82 uW from its
synthesised netlist. Its routed netlist reads 61.45 uW (logic note,
section 2.10), which misses the plan's 40 uW budget for the logic but
leaves the column at 214.2 uW.

Five planted faults are caught in the same run: miller_on_diode (the Miller
capacitor returned to D1 in the OTA schematic and layout) fails the phase
margin (1.18 deg at ss), cd2_half_unit (Cd2 drawn at half its unit) fails
the model's INL (5.99 LSB), decimator_updated_sum fails the logic bench
(345 failed checks), ci1_staple_missing fails integrator1's LVS, and
cd2_via_on_cs2 (Cd2's bottom-plate via placed on a Cs2 unit) fails
integrator2's LVS. The rows still open and their reasons are listed in
`signoff/pending`. The design review table with its tests, and a design
note for each block, both layouts, the model, the logic and the crossings of
the supply, temperature and passive ranges, are under doc/.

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
ngspice thread, with both integrators extracted. Device evaluation is two
thirds of a run, so the channel runs simulate signoff's extraction with the
parallel fingers of each drawn block merged (channel note, section 3). CI
has 8 cores for 30 minutes, 14,400 core-seconds. The table below lists the
runs of the final CI run (the clean-clone run at commit 9107581), each run's
wall time from its folder counted as core-seconds because every run uses one
thread, as `make ci-budget` prints it from build/signoff.

| Runs                                          | Count | Core-seconds |
|-----------------------------------------------|-------|--------------|
| channel, 10 and 20 MHz, ff at 1.60 V          | 7     | 4315         |
| zero_mismatch, ss                             | 10    | 1733         |
| comparator, ss                                | 30    | 917          |
| model command, tt, ss, ff                     | 3     | 769          |
| fault cd2_half_unit (model at ss, with its check) | 2 | 534          |
| flow                                          | 1     | 262          |
| coefficients                                  | 3     | 148          |
| force_release, ss and ff                      | 2     | 93           |
| power                                         | 1     | 89           |
| ota_gain, 4 rows of 30 samples                | 120   | 87           |
| fault miller_on_diode (stability)             | 4     | 42           |
| stability, channel and both integrators       | 9     | 35           |
| clockgen, noise, logic, other faults          | 7     | 24           |
| All sign-off runs                             |       | 9048 of 14,400 |

The whole CI run, build, unit tests, DRC, LVS and extraction included, took
1395 s wall and 8796 s of CPU (8703 s user and 93 s system, from `times` at
the end of `.ci/run`). The longest single run was the channel run at tt, 649 s,
against the channel bench's 25-minute time-out.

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
