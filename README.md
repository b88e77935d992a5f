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
SystemVerilog. Every analog block is drawn by a Magic Tcl script at the
column pitch of 20.0 um, and layout/column.tcl stacks them into the column,
20.0 um by 352.7 um, which every channel run simulates extracted. The
analog column runs on VDDA and VSSA and the logic on VDDD and VSSD, each
1.60 to 1.98 V, with a substrate guard band between them.

```
                  VDDA, VSSA (analog column, 20.0 x 352.7 um)                                 VDDD, VSSD (logic)
 COL  --+                      VREFH VREFL             VCMO
 TBUS --+-- input_mux --[Cs1]--+--[ota/Ci1]-- v1 --[Cs2, Cd2]--[ota/Ci2]-- v2 --> comparator --> d ---> decimator
           (TEST)              |               integrator2                        (StrongARM, SR)         ^  ^
                       VCMI 0.35 V   integrator1                                                          |  |
 CLK --------> clockgen --> ph1 ph1d ph2 ph2d to every switch, PH2 to the decimator -----------------------+  |
 IBIAS 10 uA --> bias (cascode mirrors) --> both OTAs                                                        |
 START TEST BITS RESET_N --> column_ctrl --> rst, rst_n, force, tsel -----------------------------------------+
                                                                         decimator --> CODE[9:0] VALID BITOUT
```

## 2. Results

The figures below come from `.ci/run` in a fresh clone with an empty HOME
at commit 9eb56a2 (2026-12-23), which ended SIGNOFF PASS on all seven
configurations: `signoff/channel.toml`, `column.toml`, `comparator.toml`,
`clockgen.toml`, `bias.toml`, `integrator1.toml` and `integrator2.toml`.
Every channel run, the model's transistor row and the power command
simulate the whole column extracted from its layout (capacitance only,
parallel fingers merged), wiring between the blocks included. Decks that
hold one block alone simulate that block's own extraction. The OTA bench
and the switch loads of the comparator bench use the schematics of the
OTA and the transmission gate, which is why signoff labels those rows "on
the schematic". Corners are tt (1.80 V, 27 C), ss (1.60 V, -20 C,
resistors and capacitors high) and ff (1.98 V, 85 C, low). The datasheet
(doc/datasheet.rst) gives the same figures with minimum, typical and
maximum over the corners, the pin map of the column and the reference
drop along a row.

| Row                        | Limit           | Result                                | Where                  | Status      |
|----------------------------|-----------------|---------------------------------------|------------------------|-------------|
| Conversion error, tt alone | <= 1.5 % FS     | 0.80 % FS                             | tt                     | met         |
| Conversion error           | <= 1.5 % FS     | 0.80 / 0.64 / 0.83 % FS               | tt / ss / ff           | met         |
| Zero input                 | <= 2 LSB        | 0.03 / 0 / 0 LSB                      | tt / ss / ff           | met         |
| OTA gain over 0.9 V swing  | >= 60 dB        | 64.07 dB worst of 30 samples          | ss                     | met         |
| Comparator decision, 1 mV  | <= 20 ns        | 2.13 ns worst of 30 samples           | ss                     | met         |
| Phase margin, 6 loops      | >= 55 deg       | 69.0 / 82.7 / 61.7 deg                | tt / ss / ff           | met         |
| Input-referred noise       | <= 350 uV rms   | 208.6 uV rms, estimate                | ss, 85 C               | met         |
| Column power, VDDA and VDDD | <= 360 uW      | 207.2 uW                              | tt                     | met         |
| Model agreement, code 512  | <= 3 LSB        | 1.31 / 0.64 / 1.36 LSB                | tt / ss / ff, 0.375 V row from 1 kOhm and 2 pF, model fed the measured COL levels | met |
| Model INL, 512 inputs      | <= 1 LSB        | 0.49 LSB (ideal loop 0.65 LSB)        | ss                     | met         |
| Logic bench, failed checks | 0               | 0                                     | RTL and model, Icarus  | met         |
| Reset test, unknown outputs | 0              | 0                                     | Icarus                 | met         |
| Flow, routing and DRC      | 0               | 0 violations                          | OpenROAD, sky130hd     | met         |
| Slack, 5 % derate, 20 MHz  | >= 0 ns         | 0.278 ns slow, 0.200 ns fast          | routed                 | met         |
| Noise, stretch             | <= 250 uV rms   | 208.6 uV rms, estimate                | ss, 85 C               | met         |
| Error and zero at 20 MHz   | 1.5 % FS, 2 LSB | 1.09 % FS worst, 0 LSB                | tt, ss, ff             | met         |
| integrator1 alone, phase margin | >= 55 deg  | 61.8 deg worst                        | tt, ss, ff             | met         |
| integrator2 alone, phase margin | >= 55 deg  | 66.7 deg worst                        | tt, ss, ff             | met         |
| comparator alone, decision | <= 20 ns        | 2.13 ns worst of 30 samples           | ss                     | met         |
| Assembled column, function | <= 1.5 % FS     | 0.80 % FS                             | tt                     | met         |

The project adds rows of its own, listed below with their figures from the
same run.

| Row                                | Limit            | Result                                  | Where            |
|------------------------------------|------------------|-----------------------------------------|------------------|
| Conversion error and zero          | 1.5 % FS, 2 LSB  | 0.84 % FS, 0 LSB                        | ff, 1.60 V       |
| Zero input under mismatch          | <= 2 LSB         | 0.19 LSB worst of 10 samples            | ss               |
| Loop coefficient c (5/2 by design) | 2.45 to 2.55     | 2.517 / 2.510 / 2.522                   | tt / ss / ff     |
| Input and DAC readings of a1       | within 0.3 %     | -0.09 / -0.07 / +0.04 %                 | tt / ss / ff     |
| OTA gain over 0.50 to 1.20 V       | >= 60 dB         | 65.35 dB worst of 90 samples            | tt, ss, ff       |
| Same, fast and hot at 1.60 V       | >= 60 dB         | 61.14 dB worst of 30 samples            | ff, 1.60 V       |
| Held levels of v1                  | 0.50 to 1.20 V   | 0.582 to 1.163 V                        | tt, ss, ff       |
| Held levels of v2                  | 0.50 to 1.20 V   | 0.673 to 1.100 V                        | tt, ss, ff       |
| Comparator decision, 20 MHz share  | <= 3 ns          | 2.13 ns worst of 30 samples             | ss               |
| CLK to PH1, column's phase line    | <= 6.5 ns        | 6.09 ns                                 | ss               |
| Least non-overlap gap, column      | >= 1 ns          | 1.90 / 2.99 / 1.43 ns                   | tt / ss / ff     |
| PH1D falling to the decimator's clock | >= 1 ns       | 3.59 / 1.70 ns                          | ss / ff          |
| Slack on the cold slow cells       | >= 0 ns          | 0.066 ns (d itself +13.10 ns)           | ss_n40C_1v60     |
| FORCE falls after PH1              | >= 0.2 ns        | 0.711 / 0.334 ns                        | ss / ff          |
| Comparator clock while FORCE falls | <= 0.2 V         | 4.8 mV at most                          | ss, ff           |
| Clock generator alone, CLK to PH1  | <= 6.5 ns        | 6.275 ns at the far end of a 90 fF line | ss               |
| Clock generator alone, least gap   | >= 1 ns          | 1.452 ns at both ends                   | ff               |
| Bias mirror outputs IB1 and IB2    | 4.5 to 5.5 uA    | 5.002 to 5.016 uA                       | tt, ss, ff       |
| Drawn blocks and column, DRC, LVS, layout faults | clean, match | clean, match, every fault caught | KLayout, Magic, Netgen |

The conversion error is the worst of four rows: 0.65, 0 and 0.35 V on COL
from a source-follower pixel (thick-oxide nfet W/L 2/0.5, 5 uA, 2 pF line),
and 0.35 V on TBUS in test mode with COL held at 0.45 V. Each expected code
is computed from the input levels measured in the same run. The noise
figure is an estimate from .noise and kT/C,
because ngspice has no periodic noise analysis. The power row adds VDDA
(154.22 uW) and the logic on VDDD from its synthesised netlist
(53.02 uW). The routed logic reads 60.64 uW (one run of `make flow
logic-power-routed` on the same logic sources), which misses the plan's
40 uW budget for the logic but leaves the column at 214.9 uW.

Seven planted faults are caught in the same run: miller_on_diode fails the
phase margin, cd2_half_unit fails the model's INL, decimator_updated_sum
fails the logic bench, and ci1_staple_missing, cd2_via_on_cs2,
latch_cross_on_own_side (the comparator's latch gate joined to its own
side) and ib1_via_missing (the column's via onto integrator1's IB pin left
out) fail LVS. The channel and mismatch decks reach their operating point
only through ngspice's transient fallback since KLU was set for them, which
signoff notes; the first row starts eight cycles after RESET_N, with every
latch preset by FORCE or the logic. The rows still open and their reasons
are listed in `signoff/pending`. The design review table with its tests, a
design note for each block and layout, the model, the logic and the
crossings of the supply, temperature and passive ranges, are under doc/.

## 3. Use

On a fresh machine of this project's kind, from the repository root:

| Command        | What it does                                                       |
|----------------|--------------------------------------------------------------------|
| `make convert` | Builds everything and converts the four rows at the typical corner |
| `make test`    | Runs the unit tests of the measurement scripts and the logic tests |
| `make layout`  | Draws the five blocks and the assembled column into build/layout, with the column's LEF (part of `make all`) |
| `make extracted` | Extracts every drawn block and the column and merges their parallel fingers, for the channel runs (part of `make all`) |
| `make model`   | Runs the model command at the slow corner: block benches, one transistor row, agreement and INL |
| `make flow`    | Takes the logic through the stock OpenROAD flow into build/flow    |
| `make logic-power-routed` | Logic power of one row on the routed netlist, after `make flow` |
| `make crossings` | Runs the block benches at the crossings of the ranges (outside CI) |
| `make layout-png` | Redraws doc/integrator1_layout.png, doc/integrator2_layout.png and doc/column_layout.png from the built layouts |
| `make strap-drop` | Prints the reference sag along a row from the built straps and the last channel run at tt |
| `make ci-budget` | Prints the core-seconds of every run of the last whole sign-off in build/signoff, and its wall-time critical path |
| `make plots`   | Redraws the datasheet plots from build/signoff/channel, after a whole `signoff run signoff/channel.toml` |

`make convert` prints the A3 value, the measured input levels of every row,
the worst conversion error and the zero reading. Its run folder is
`build/signoff/channel.sim.channel/spec/channel/tt`.

The project needs `signoff`, the sign-off command installed on the machine.
`.ci/run` builds, tests and starts `signoff run` on every configuration in
`signoff/` at once, each on its share of the cores, and prints each log
when it ends. Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

## 4. Run time

One channel run simulates 584 clock cycles with the logic in Icarus, on one
ngspice thread, with the whole column extracted. Device evaluation is two
thirds of a run, so the channel runs simulate signoff's extraction with
parallel fingers merged (channel note, section 3), and the channel decks
use KLU (channel note, section 3.4). CI has 8 cores for 30 minutes, 14,400
core-seconds. The table below lists the runs of the final CI run (the
clean-clone run at commit 9eb56a2), each run's wall time from its folder
counted as core-seconds because every run uses one thread, as
`make ci-budget` prints it from build/signoff.

| Runs                                          | Count | Core-seconds |
|-----------------------------------------------|-------|--------------|
| channel, 10 and 20 MHz, ff at 1.60 V          | 7     | 3979         |
| comparator.toml, comparator at ss             | 30    | 1775         |
| zero_mismatch, ss                             | 10    | 1579         |
| channel.toml, comparator at ss                | 30    | 911          |
| model command, tt, ss, ff                     | 3     | 807          |
| column.toml, channel at tt                    | 1     | 614          |
| fault cd2_half_unit (model at ss, with its check) | 2 | 500          |
| flow                                          | 1     | 256          |
| coefficients                                  | 3     | 178          |
| force_release, ss and ff                      | 2     | 155          |
| clockgen.toml, lines                          | 3     | 151          |
| ota_gain, 4 rows of 30 samples                | 120   | 138          |
| stability, channel and both integrators       | 9     | 74           |
| power                                         | 1     | 66           |
| fault miller_on_diode (stability)             | 4     | 34           |
| bias, noise, logic, other faults              | 11    | 25           |
| All sign-off runs                             |       | 11242 of 14,400 |

The configurations run at once after the build, so the wall time is set by
the build and then the longest configuration, listed below from the same
folders and the build's start and end times that `.ci/run` writes.

| Step                                 | Wall seconds |
|--------------------------------------|--------------|
| build and unit tests                 | 16           |
| channel.toml, -j 6                   | 1663         |
| comparator.toml, -j 1                | 905          |
| column.toml, -j 1                    | 617          |
| clockgen, bias, integrator1, integrator2 | 89, 7, 18, 18 |
| Critical path                        | 1679 of 1,800 |

The whole CI run took 1681 s wall and 9,933 s of CPU (9,819 s user and
114 s system, from `times` at the end of `.ci/run`). The folders of
comparator.toml show two of its runs under way at a time even with -j 1,
so its runs add up to 1775 core-seconds within 905 s of wall time. The
longest single run was the channel run at ss, 617 s, against the channel
bench's 25-minute time-out. An earlier CI run with channel.toml on all 8
cores ran each channel deck about 1.5 times slower beside the other
configurations and took 1849 s, so channel.toml keeps 6 cores.

## 5. Repository

| Folder     | Content                                                |
|------------|--------------------------------------------------------|
| xschem/    | leaf cells: bias, ota, tgate, input_mux, comparator, clockgen |
| spice/     | integrator1, integrator2 and channel                   |
| layout/    | Magic Tcl scripts of the OTA, switch cells, both integrators, comparator, clock generator, bias and the column, the finger merge and the PNG generator |
| rtl/       | column_ctrl, decimator and the top column_logic        |
| model/     | real-number model of the channel and its row testbench |
| flow/      | OpenROAD flow configuration, constraints and script    |
| benches/   | ngspice decks and the Tcl scripts of command benches   |
| signoff/   | configurations, the copied limits, the pending list    |
| tests/     | unit tests, logic tests, planted faults                |
| doc/       | datasheet, review table, design notes, plots, the strap drop and CI budget scripts |
