# Channel notes

## 1. Design

The channel cell holds the bias, the clock generator, both integrators and
the comparator. The logic sits beside it in the benches and runs in Icarus
through d_cosim. The channel bench drives COL from a source-follower pixel
and converts four rows: 0.65, 0 and 0.35 V on COL, then 0.35 V on TBUS with
TEST and BITS high and COL held at 0.45 V.

The logic is RTL in this cut. Its outputs RST, RSTB, FORCE and TSEL enter
the analog through XSPICE bridges with 1 ns edges, which stand for the
logic's output cells, and the decision D is read at VDD/2. The synthesised
cells are not simulated at transistor level, and the logic's share of the
power comes from OpenSTA on the synthesised netlist.

## 2. Failures met and their fixes

### 2.1 Gate search and the logic co-simulation

The first bench found the follower's gate levels with a DC sweep of a
replica, set them with alterparam and reloaded the circuit. The Icarus
process behind d_cosim runs only once in an ngspice session, so after the
reload, and after any second analysis, the logic saw no inputs and held its
outputs. The bench now holds three replicas of the follower on 1.100, 0.750
and 0.450 V with bench servos, and a bench source selects among their gate
voltages. The levels are solved in the same operating point and transient
as the channel.

### 2.2 Noise read at the OTA output

The first noise estimate integrated the .noise output at the integrator-1
output and read 598 uV rms at ss, 85 C, above the 350 uV limit. Above the
loop bandwidth that node carries the thermal noise of the nulling resistor
and of the reset-release switch, which never reaches the charge held on Ci1
when ph2 ends. The estimate now integrates the noise across Ci1 (and Ci2),
which is the state the loop keeps. It read 170 uV rms with the first
capacitors and reads 201 uV rms with a1 = 1/5 and Cs1 of 80 fF.

### 2.3 Phase margin of a broken loop read as met

The planted fault that returns the Miller capacitor to the diode node of the
first stage read 319 degrees of phase margin, a pass. The continuous phase of
that loop climbs above 0 degrees, and 180 plus the crossing phase gave a
number above 180. The bench then folded the crossing phase into -180 to 180
degrees, which caught the fault but read a loop crossing at -250 degrees as
+70 (review finding R10). The margin rule of the stability note replaced the
fold, and the fault now reads 14 degrees or less at every corner.

### 2.4 Power read without the logic

The power command includes the channel fixture from its own deck, where
signoff does not fill in $ROOT. The co-simulation path stayed unresolved,
d_cosim started no logic, and every switch sat half on at VDD/2. The command
still printed 91 uW, which missed the OTAs' second stages with integrator 1
stuck at VDD. The command now copies the fixture with the project root
written in, and it fails unless RST stays low over the measured conversion
window. With the logic running the channel draws 142.1 uW at tt.

### 2.5 Capacitor ratios that followed the corner

Cd2 was one 3.8 um plate against Ci2 of two 6.92 um units, so c moved with
the capacitor corner (review finding R9), and the 0.65 V row read 0.67, 0.76
and 0.47 % FS at tt, ss and ff. The capacitors of each integrator are now
built from one unit, with a1 = 1/5 so that c stays 5/2 (Cs2, Cd2 and Ci2 are
4, 1 and 8 units of 25 fF, Cs1 and Ci1 2 and 10 units of 40 fF). The
coefficients bench measures c within +1.1 % of 5/2 at every corner with
integrator1 extracted (within +0.4 % on the schematic). The worst error
reads 0.76, 0.56 and 0.78 % FS at tt, ss and ff (`signoff run
signoff/channel.toml` in CI, integrator1 extracted), so the spread between
corners fell from 0.29 to 0.22 % FS.

### 2.6 Integrator swing at the end of the gain window

The loop needed v1 up to about 1.24 V, and with an input offset up to 1.27 V,
where the OTA had 54.7 dB at ff, 1.60 V, 85 C (review finding R12). With
a1 = 1/5 the held levels of v1 run from 0.570 to 1.154 V and those of v2
from 0.679 to 1.102 V at tt, ss and ff (`signoff run signoff/channel.toml`
in CI, integrator1 extracted).
VCMI was raised from 0.30 to 0.35 V, which gives the OTA input pair 40 mV
more Vsd at ff, 1.60 V, and raises the least gain over 0.50 to 1.20 V there
from 59.5 to 61.7 dB. The channel at ff, 1.60 V converts within 0.75 % FS
and reads 0 LSB at zero in the same run, kept as the project rows
accuracy_ff_1v60 and zero_ff_1v60.

## 3. Run time

A channel run converts four rows of 144 cycles, 584 cycles with the start,
on one ngspice thread with the logic in Icarus. `rusage all` after the
transient prints where the run spends its time, and every channel run now
leaves it at the end of its run.log. The first reading was taken at tt with
integrator1 extracted and integrator2 still a schematic
(`signoff sim signoff/channel.toml channel --corner tt`, one run), and is
listed below.

| Quantity                           | Value         |
|------------------------------------|---------------|
| Total run time                     | 783.6 s       |
| Matrix load (device evaluation)    | 529.2 s, 68 % |
| Matrix factor                      | 143.7 s, 18 % |
| Matrix solve                       | 41.5 s, 5 %   |
| Truncation error                   | 18.5 s        |
| Timepoints, accepted and rejected  | 193,226 and 59,441 |
| Newton iterations                  | 1,026,539, 4.1 a timepoint |
| Time a timepoint                   | 3.1 ms        |
| Circuit equations                  | 1646          |

Device evaluation is two thirds of the run, and it is spread over every
MOSFET of the channel rather than held by one block. signoff's extraction
gives each finger its own MOSFET, so the extracted integrator1 held 121
MOSFETs where its schematic describes the same devices as 61 with their
finger counts. The build now merges parallel fingers of each drawn block
into one device with the summed width, finger count and junction areas
(layout/merge_fingers.tcl, `make extracted`), and keeps every wiring
capacitor. The same run with the merged integrator1 took 704.2 s, with
479.7 s of device evaluation, the same count of timepoints within 0.2 %,
and A3 values within 10 counts (0.16 LSB) of the unmerged run at 10 MHz.
The phase margin of OTA1 in reset at ff reads 61.2 deg either way. No row,
corner, sample or time step was changed.

With both integrators drawn at the column pitch and extracted, the merged
netlists hold 66 and 72 MOSFETs (118 and 124 before merging, shorted
dummies left as drawn). The run at tt then took 612.5 s, with 400.9 s of
device evaluation, 189,260 accepted and 60,432 rejected timepoints; the
20 MHz run took 552.3 s and the run at 1.60 V 602.3 s (one `signoff sim`
at tt, three runs side by side). The channel bench's time-out is set to
25 minutes from these figures.

The channel and model-row decks run at ngspice's default reltol of 1e-3.
The coefficients bench erred by up to 1 mV a step at that tolerance
(crossings note, section 3.6) and now runs at 1e-4. What the default
tolerance does to the A3 values of a channel run was not measured.

### 3.4 The whole column extracted

Since the column is drawn, every channel run simulates the assembled
column's extraction with parallel fingers merged (371 MOSFETs merged into
241, 1,282 wiring capacitors). One `signoff sim` at tt, with six ngspice
runs sharing the machine, took 721.9 s at 10 MHz and 644.3 s at 20 MHz. At
ss the 10 MHz run took 739.4 s and the 20 MHz run 657.7 s.

The same ss runs with `.options klu` took 597.6 s and 544.6 s, 19 % and
17 % less. At 10 MHz they read the same four A3 values, and at 20 MHz A3
values within 8 counts (0.13 LSB) and errors within 0.05 % FS of the
default solver. KLU is set in the channel rig,
which only transient decks include, because KLU breaks `.noise`.

With KLU the operating point of the channel and mismatch decks no longer
converges by gmin or source stepping, and ngspice finds it by its
transient fallback, which signoff notes in every run. The first row starts
eight cycles after RESET_N, and the comparator is preset by FORCE and the
integrators by RST before any conversion, so no latch state from the
operating point reaches a code.
