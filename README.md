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
SystemVerilog. integrator1 is drawn by a Magic Tcl script, and the decks
that hold it simulate its extracted netlist.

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

The figures below come from `.ci/run` in a fresh clone at the commit that
added integrator1's layout (`signoff run signoff/channel.toml` and
`signoff/integrator1.toml`, 2026-12-22). integrator1 is simulated from its
extracted layout (capacitance only) in every deck that holds it. The other
cells are schematics, netlisted from xschem with junction areas and
estimated wire loads, which is why signoff labels the rows "on the
schematic". Corners are tt (1.80 V, 27 C), ss (1.60 V, -20 C, resistors and
capacitors high) and ff (1.98 V, 85 C, low).

| Row                        | Limit           | Result                                | Where                  | Status      |
|----------------------------|-----------------|---------------------------------------|------------------------|-------------|
| Conversion error, tt alone | <= 1.5 % FS     | 0.76 % FS                             | tt                     | met         |
| Conversion error           | <= 1.5 % FS     | 0.76 / 0.56 / 0.78 % FS               | tt / ss / ff           | met         |
| Zero input                 | <= 2 LSB        | 0.27 / 0 / 0.27 LSB                   | tt / ss / ff           | met         |
| OTA gain over 0.9 V swing  | >= 60 dB        | 64.07 dB worst of 30 samples          | ss                     | met         |
| Comparator decision, 1 mV  | <= 20 ns        | 1.67 ns worst of 30 samples           | ss                     | met         |
| Phase margin, 6 loops      | >= 55 deg       | 68.5 / 81.7 / 61.2 deg                | tt / ss / ff           | met         |
| Input-referred noise       | <= 350 uV rms   | 202.5 uV rms, estimate                | ss, 85 C               | met         |
| Column power               | <= 360 uW       | 190.8 uW                              | tt                     | met         |
| Model agreement, INL       | 3 LSB, 1 LSB    | not built                             |                        | pending     |
| Logic bench, reset, flow   |                 | not built                             |                        | pending     |
| Noise, stretch             | <= 250 uV rms   | 202.5 uV rms, estimate                | ss, 85 C               | met         |
| Error and zero at 20 MHz   | 1.5 % FS, 2 LSB | 1.09 % FS worst, 0.19 LSB worst       | tt, ss, ff             | met         |

The project adds rows of its own, listed below with their figures from the
same run.

| Row                                | Limit            | Result                                  | Where            |
|------------------------------------|------------------|-----------------------------------------|------------------|
| Loop coefficient c (5/2 by design) | 2.45 to 2.55     | 2.522 / 2.515 / 2.527                   | tt / ss / ff     |
| Zero input under mismatch          | <= 2 LSB         | 0.19 LSB worst of 10 samples            | ss               |
| OTA gain over 0.50 to 1.20 V       | >= 60 dB         | 65.32 dB worst of 90 samples            | tt, ss, ff       |
| Same, fast and hot at 1.60 V       | >= 60 dB         | 61.11 dB worst of 30 samples            | ff, 1.60 V       |
| Held levels of v1                  | 0.50 to 1.20 V   | 0.570 to 1.154 V                        | tt, ss, ff       |
| Held levels of v2                  | 0.50 to 1.20 V   | 0.679 to 1.102 V                        | tt, ss, ff       |
| Conversion error and zero          | 1.5 % FS, 2 LSB  | 0.75 % FS, 0 LSB                        | ff, 1.60 V       |
| integrator1 alone, phase margin    | >= 55 deg        | 68.5 / 81.9 / 61.1 deg, extracted       | tt / ss / ff     |
| integrator1 DRC, LVS, layout fault | clean, match     | clean, match, fault caught              | KLayout, Magic, Netgen |

The conversion error is the worst of four rows: 0.65, 0 and 0.35 V on COL
from a source-follower pixel, and 0.35 V on TBUS in test mode with COL held
at 0.45 V. Each expected code is computed from the input levels measured in
the same run. In the mismatch deck the reset conversion alone reads -4.8 to
-19.2 LSB from the ideal linear relation (the ideal loop alone -1.8 LSB),
which digital CDS removes. The noise figure is an estimate from .noise and
kT/C, because ngspice has no periodic noise analysis, and its decks build
the integrators from the leaf cells. The power command also runs the channel with
integrator1 as a schematic. The rows still open and their reasons are listed
in `signoff/pending`. The design review table with its tests, and a design
note for each block and for the crossings of the supply, temperature and
passive ranges, are under doc/.

## 3. Use

On a fresh machine of this project's kind, from the repository root:

| Command        | What it does                                                       |
|----------------|--------------------------------------------------------------------|
| `make convert` | Builds everything and converts the four rows at the typical corner |
| `make test`    | Runs the unit tests of the measurement scripts and the logic tests |
| `make layout`  | Draws integrator1 into build/layout (part of `make all`)           |
| `make crossings` | Runs the block benches at the crossings of the ranges (outside CI) |
| `make layout-png` | Redraws doc/integrator1_layout.png from the built layout        |

`make convert` prints the A3 value, the measured input levels of every row,
the worst conversion error and the zero reading. Its run folder is
`build/signoff/channel.sim.channel/spec/channel/tt`.

The project needs `signoff`, the sign-off command installed on the machine.
`.ci/run` builds, tests and runs `signoff run` on every configuration in
`signoff/`. Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

## 4. Run time

One channel run simulates 584 clock cycles with the logic in Icarus, on one
ngspice thread, with integrator1 extracted. The CPU time of one run at each
corner, read from the ngspice process while three ran side by side on this
8-core machine, is listed below with the wall time of the whole CI run. The
plan allows 12 minutes a corner and 30 minutes for CI. The channel runs
exceed the 12 minutes by about 1.5 minutes, because the extracted
integrator1 adds some 280 capacitors to the circuit (the schematic ran in
9 to 9.5 minutes).

| Run                                 | CPU time  |
|-------------------------------------|-----------|
| channel, tt                         | 802 s     |
| channel, ss                         | 807 s     |
| channel, ff                         | 767 s     |
| channel, ff at 1.60 V               | 782 s     |
| CI, whole run on 8 cores (wall)     | 1770 s    |
| CI, whole run (user CPU)            | 8765 s    |

## 5. Repository

| Folder     | Content                                                |
|------------|--------------------------------------------------------|
| xschem/    | leaf cells: bias, ota, tgate, input_mux, comparator, clockgen |
| spice/     | integrator1, integrator2 and channel                   |
| layout/    | Magic Tcl script of integrator1 and its PNG generator   |
| rtl/       | column_ctrl, decimator and the top column_logic        |
| benches/   | ngspice decks and the Tcl scripts of command benches   |
| signoff/   | configuration, the copied limits, the pending list     |
| tests/     | unit tests, logic tests, planted faults                |
| doc/       | review table and design notes                          |
