# Crossings design note

## 1. Runs

The signed-off corners put the low supply with the cold slow process and the
high supply with the hot fast process. Each block bench is also run once at
the four crossings that the specification's ranges allow, where supply and
process pull the other way or the passives sit at the opposite extreme. These
runs are outside CI. `make crossings` runs them through `signoff sim` on
`benches/crossings.toml`, which includes the locked limits, lists the leaf
cells as `signoff/channel.toml` does and adds the crossings as corners of its
own. Signoff accepts such extra corners, so no `--at` form was needed.

The corners of these runs are listed below.

| Corner     | Process | VDD (V) | Temp (C) | res, cap |
|------------|---------|---------|----------|----------|
| tt         | tt      | 1.80    | 27       | typical  |
| ss         | ss      | 1.60    | -20      | high     |
| ff         | ff      | 1.98    | 85       | low      |
| ss_1v98    | ss      | 1.98    | -20      | high     |
| ff_1v60    | ff      | 1.60    | 85       | low      |
| ss_rc_low  | ss      | 1.60    | -20      | low      |
| ff_rc_high | ff      | 1.98    | 85       | high     |

Every figure below comes from the schematic (leaf cells netlisted from
xschem, with junction areas and the estimated wire capacitors of the cells).
The OTA gain bench runs with no mismatch and with its 30 fixed-seed samples
at every corner. The other benches run once a corner with no mismatch. The
rows of `benches/crossings.toml` hold each figure to the block's budget
(Roundel-column architecture, section 5) at every corner, which is stricter
than the budgets where those are stated at one corner.

Only the OTA and the bias cell hold kit passives. The other benches give the
same figures at ss_rc_low as at ss and at ff_rc_high as at ff, and the
clock generator's switch and wire loads are bench capacitors.

## 2. Results

### 2.1 OTA

The ota_gain bench gives the figures below. Gain is the least over both OTAs
and 11 output levels from 0.40 to 1.30 V, loop gain the least from 0.50 to
1.20 V, and headroom is Vsd - Vsd,sat at 0.85 V out. The gain row is the
specification's 60 dB, the headroom rule is 100 mV (Roundel-column
architecture, section 6) and the current budget is 40 uA for OTA2.

| Corner     | Gain (dB) | Gain, 30 samples (dB) | Loop gain (dB) | Loop gain, 30 samples (dB) | Pair headroom (mV) | Tail headroom (mV) | Current (uA) |
|------------|-----------|-----------------------|----------------|----------------------------|--------------------|--------------------|--------------|
| tt         | 66.56     | 66.47 to 66.62        | 67.27          | 67.19 to 67.32             | 319                | 618                | 35.2         |
| ss         | 64.21     | 64.07 to 64.31        | 66.94          | 66.88 to 66.98             | 401                | 337                | 34.3         |
| ff         | 64.65     | 64.32 to 64.80        | 65.63          | 65.32 to 65.77             | 218                | 893                | 36.1         |
| ss_1v98    | 67.45     | 67.38 to 67.49        | 68.02          | 67.93 to 68.06             | 460                | 658                | 34.9         |
| ff_1v60    | 56.83     | 56.22 to 57.17        | 61.67          | 61.11 to 61.94             | 160                | 569                | 35.6         |
| ss_rc_low  | 64.21     | 64.07 to 64.30        | 66.94          | 66.88 to 66.98             | 401                | 337                | 34.3         |
| ff_rc_high | 64.65     | 64.32 to 64.81        | 65.64          | 65.32 to 65.78             | 218                | 893                | 36.0         |

These figures are from the second run of `make crossings`, with VCMI at
0.35 V (review finding R12). The first run, with VCMI at 0.30 V, read 54.67
dB at ff_1v60 (53.81 to 55.10 over the samples) and 59.46 dB of loop gain
there, and one sample at ff_rc_high gave no value (section 3.2). The worst
crossing is ff_1v60, which still misses 60 dB over the whole 0.40 to 1.30 V
(section 3.1) while it holds 61.1 dB over the swing the integrators use.

### 2.2 Comparator

The comparator bench runs with no mismatch and gives the figures below. The
rows are the specification's 20 ns decision time at 1 mV and the 10 uW
budget.

| Corner     | Trip point (mV) | Decision at 1 mV (ns) | Power at 10 MHz (uW) |
|------------|-----------------|-----------------------|----------------------|
| tt         | 0.02            | 0.87                  | 2.87                 |
| ss         | 0.00            | 1.35                  | 2.14                 |
| ff         | 0.00            | 0.67                  | 4.52                 |
| ss_1v98    | 0.00            | 0.87                  | 3.35                 |
| ff_1v60    | 0.03            | 0.89                  | 2.61                 |
| ss_rc_low  | 0.00            | 1.35                  | 2.14                 |
| ff_rc_high | 0.00            | 0.67                  | 4.52                 |

No crossing is worse than the corners. The decision time is longest at ss
and the power highest at ff.

### 2.3 Transmission gate

The tgate bench gives the on-resistance below, with 1 mV across the switch.
The budget is 5 kOhm at 0.75 V.

| Corner     | Largest, 0.25 to 1.25 V (kOhm) | At (V) | At 0.75 V (kOhm) |
|------------|--------------------------------|--------|------------------|
| tt         | 1.19                           | 1.09   | 0.56             |
| ss         | 3.91                           | 0.83   | 2.41             |
| ff         | 0.75                           | 1.25   | 0.40             |
| ss_1v98    | 1.19                           | 1.19   | 0.46             |
| ff_1v60    | 1.25                           | 1.00   | 0.77             |
| ss_rc_low  | 3.91                           | 0.83   | 2.41             |
| ff_rc_high | 0.75                           | 1.25   | 0.40             |

The worst case is ss, and ss_rc_low reads the same. Of the crossings that
move the supply, ff_1v60 is the worst, at 0.77 kOhm.

### 2.4 Input multiplexer

The input_mux bench gives the off leakage and the on-resistance below.
Leakage is the current that an off path draws from its input pin. It is read
on the unselected path with PH1D high and on both idle paths with PH1D low
and the Cs1 bottom plate at VREFH or VREFL, with the inputs at 0.40 and
1.10 V. The budget is 0.1 nA (100 pA), and on-resistance is held to the
tgate's 5 kOhm at 0.75 V, since the paths use the same devices.

| Corner     | Unselected (pA) | Idle (pA) | Largest Ron, 0.40 to 1.10 V (kOhm) | Ron at 0.75 V (kOhm) |
|------------|-----------------|-----------|------------------------------------|----------------------|
| tt         | 0.003           | 0.006     | 1.19                               | 0.56                 |
| ss         | 0.001           | 0.001     | 3.91                               | 2.41                 |
| ff         | 1.05            | 3.29      | 0.57                               | 0.40                 |
| ss_1v98    | 0.001           | 0.001     | 1.01                               | 0.46                 |
| ff_1v60    | 1.68            | 62.8      | 1.25                               | 0.77                 |
| ss_rc_low  | 0.001           | 0.001     | 3.91                               | 2.41                 |
| ff_rc_high | 1.05            | 3.29      | 0.57                               | 0.40                 |

The COL and TBUS paths read the same on-resistance at every corner. The worst
crossing for leakage is ff_1v60 (section 3.3). The bench lowers gmin to
1 fS, because the default 1 pS alone draws 1 pA at 1 V.

### 2.5 Clock generator

The clockgen bench loads each phase with six tgates, each switching 100 fF,
and 30 fF of wiring, with the comparator on PH1 and the input switch on PH1D.
The gaps are the least of the PH1D to PH2 and the PH2D to PH1 transitions.
The switch gap runs from the input switch being open (NMOS gate below 10 %,
PMOS gate above 90 % of the supply) to the first PH2 switch gate passing the
same level the other way, and likewise from a PH2D switch to a PH1 switch.
The budgets are a gap of at least 1 ns and 30 uW.

| Corner     | Gap, 50 % (ns) | Gap, 10 % (ns) | Switch gap (ns) | Power (uW) |
|------------|----------------|----------------|-----------------|------------|
| tt         | 2.21           | 2.01           | 1.90            | 12.4       |
| ss         | 3.44           | 3.17           | 2.97            | 9.2        |
| ff         | 1.69           | 1.51           | 1.43            | 17.3       |
| ss_1v98    | 1.87           | 1.67           | 1.55            | 14.8       |
| ff_1v60    | 2.58           | 2.36           | 2.24            | 10.4       |
| ss_rc_low  | 3.44           | 3.17           | 2.97            | 9.2        |
| ff_rc_high | 1.69           | 1.51           | 1.43            | 17.3       |

Of the seven corners, ff and ff_rc_high give the least gaps. Of the crossings
that move the supply, ss_1v98 is the worst, above ff. The fast and cold case
(ff, 1.98 V, -20 C) is not one of the four crossings. It was run once by
`--at temp=-20` on ff and reads 1.50, 1.34 and 1.25 ns, the least gaps of
any run here. The switch loads of the bench are heavier than in the channel,
where each phase drives two or three switches.

### 2.6 Bias

The bias bench loads IB1 and IB2 with one OTA each, in its reset loop. The
headroom is Vds - Vdsat as the model reports it, for the output cascodes
(MC1, MC2), the output mirror devices (MN1, MN2) and the reference branch
(MC0, MN0). The budget is 20 uA sunk besides IBIAS. Headroom has no budget
and is compared here with the 100 mV that the OTA devices are held to.

| Corner     | IB1 (uA) | IB2 (uA) | Cascode (mV) | Mirror (mV) | Reference (mV) | IBIAS node (V) | IB pin (V) |
|------------|----------|----------|--------------|-------------|----------------|----------------|------------|
| tt         | 5.007    | 5.007    | 750          | 71          | 69             | 1.078          | 1.193      |
| ss         | 4.949    | 4.949    | 403          | 112         | 111            | 1.138          | 0.842      |
| ff         | 5.061    | 5.061    | 1089         | 24          | 20             | 1.014          | 1.539      |
| ss_1v98    | 4.953    | 4.953    | 783          | 114         | 111            | 1.138          | 1.222      |
| ff_1v60    | 5.054    | 5.054    | 710          | 22          | 20             | 1.014          | 1.159      |
| ss_rc_low  | 4.952    | 4.952    | 471          | 44          | 43             | 1.057          | 0.842      |
| ff_rc_high | 5.054    | 5.054    | 1014         | 101         | 97             | 1.105          | 1.539      |

Both outputs stay within 1.2 % of 5 uA at every corner. The worst crossing is
ff_1v60, where the mirror devices sit 22 mV above Vdsat (section 3.4).

### 2.7 Integrators and channel

The stability and coefficients benches were run once at each crossing with
integrator1 extracted (second layout pass), through a copy of
benches/crossings.toml that adds integrator1's layout and those benches.
The channel was converted at ff_rc_high in the same way, at 10 MHz. At
ff_1v60 the channel is a project row of CI (accuracy_ff_1v60 and
zero_ff_1v60), which reads 0.75 % FS and 0 LSB. The figures are listed
below.

| Corner     | OTA1 reset margin (deg) | OTA2 reset margin (deg) | c     | Channel error (% FS), zero (LSB) |
|------------|-------------------------|-------------------------|-------|----------------------------------|
| ss_1v98    | 75.05                   | 81.46                   | 2.517 | not run                          |
| ff_1v60    | 61.47                   | 66.83                   | 2.522 | 0.75, 0 (CI row)                 |
| ss_rc_low  | 67.72                   | 70.30                   | 2.521 | not run                          |
| ff_rc_high | 73.36                   | 80.14                   | 2.582 | 0.81, 0                          |

OTA1 in reset is the least loop at every crossing, and no crossing is below
the ff corner's 61.2 deg. The coefficient c reads 2.582 at ff_rc_high,
outside the 2.45 to 2.55 of the project row loop_c, which holds at the
three corners (section 3.6).

## 3. Misses and open items

### 3.1 OTA gain at ff_1v60

With VCMI at 0.30 V the least OTA gain at ff_1v60 was 54.67 dB at 1.30 V out,
and 59.46 dB (58.64 to 59.83 dB over 30 samples) over the 0.50 to 1.20 V
that the integrators use. Two devices ran short of headroom at 1.60 V on the
fast, hot process. At 1.30 V out the output load M7 had 0.30 V of Vsd
against 0.19 V of Vsd,sat, and its output conductance rose from 0.79 uS at
0.85 V out to 5.9 uS. The n-well of the input pair is on VDD, so at 1.60 V
its body effect and its Vsg are smaller, and its Vsd fell from 0.289 V at ff
to 0.235 V (119 mV above Vsd,sat) at every output level.

VCMI was raised to 0.35 V, which lifts the pair's sources and drains apart
by the same 50 mV and gives it 160 mV above Vsd,sat at ff_1v60. The gain over
the integrator swing is now 61.67 dB (61.11 to 61.94 dB over the samples),
held by the project rows ota_gain_loop_swing_ff_1v60 and v1_swing. Over the
whole 0.40 to 1.30 V it reads 56.83 dB (56.22 to 57.17 dB), because M7 still
leaves saturation near 1.30 V out. The specification's gain row applies at
ss, where it is met, so this stays a listed crossing miss in signoff/pending.

### 3.2 OTA gain bench without a value

At ff_rc_high, sample 16, and with VCMI at 0.35 V at ff_1v60, sample 28, the
operating point of the ota_gain bench did not converge at 0.40 V out from
its nodesets at 0.85 V, so those runs gave no value and the row read as not
measured. The bench now sets each level through a parameter and resets the
circuit, so that the nodesets follow the target. Every sample converges at
every corner since.

### 3.3 Input multiplexer leakage at ff_1v60

The idle leakage is 62.8 pA at ff_1v60, within the 100 pA budget but 19
times the figure at ff. It flows through the off PMOS of a path with its
input at 0.40 V while the Cs1 bottom plate is at VREFH (1.25 V). Its gate
is at VDD, only 0.35 V above that plate at 1.60 V. Mismatch was not run on
this bench.

### 3.4 Bias mirror headroom

The output mirror devices have 22 to 24 mV of Vds above Vdsat at ff and
ff_1v60, and 44 mV at ss_rc_low. The cascode gate lift across R0 is 0.28 V
at ff and 0.25 V at ss_rc_low with the resistor low, against 0.37 V at
ff_rc_high. The copied currents still hold within 1.2 %, because MN0 and the
output devices see the same Vds, but the output resistance of the cascodes
is lower there. No budget applies.

### 3.5 Not run

The comparator was not run with mismatch at the crossings, and no bench was
run at ss with 85 C or at ff with -20 C, apart from the clock generator run
of section 2.5.

### 3.6 Coefficient reading at ff_rc_high

With integrator1 extracted the coefficients bench reads c = 2.582 at
ff_rc_high. Its input steps give a1 = 0.1952 while its DAC steps give
0.1999, and a2 reads 0.486, although integrator2 is a schematic here and
reads 0.497 at the same corner when integrator1 is a schematic too. The
held levels are flat from 0.2 to 0.45 of each ph1, so the readings are not
cut short by settling. The cause is not found yet. The channel converts
within 0.81 % FS and reads 0 LSB at zero at that crossing, so the loop
itself is not upset. The reading stands in signoff/pending as
crossing_loop_c_ff_rc_high.

## 4. Agreement with earlier figures

The figures of the earlier notes at tt, ss and ff are reproduced as listed
below.

| Figure                               | Corner      | Earlier                                 | This run         | Difference       |
|--------------------------------------|-------------|-----------------------------------------|------------------|------------------|
| tgate largest Ron (kOhm)             | ss          | 3.83                                    | 3.91             | +2.2 %           |
| tgate Ron at 0.75 V (kOhm)           | ss          | 2.40                                    | 2.41             | +0.4 %           |
| tgate largest Ron (kOhm)             | tt, ff      | 1.19, 0.75                              | 1.19, 0.75       | none             |
| tgate Ron at 0.75 V (kOhm)           | tt, ff      | 0.56, 0.40                              | 0.56, 0.40       | none             |
| Gaps, 50 %, 10 %, switch (ns)        | ff          | 1.69, 1.51, 1.42                        | 1.69, 1.51, 1.43 | +0.9 % (switch)  |
| Gaps, 50 %, 10 %, switch (ns)        | tt          | 2.21, 2.01, 1.89                        | 2.21, 2.01, 1.90 | +0.5 % (switch)  |
| Gaps, 50 %, 10 %, switch (ns)        | ss          | 3.44, 3.17, 2.96                        | 3.44, 3.17, 2.97 | +0.3 % (switch)  |
| Gaps, 50 %, 10 %, switch (ns)        | ff at -20 C | 1.50, 1.34, 1.24                        | 1.50, 1.34, 1.25 | +0.8 % (switch)  |
| Comparator decision (ns), power (uW) | tt          | 0.87, 2.87                              | 0.87, 2.87       | none             |
| Comparator decision (ns), power (uW) | ss          | 1.33 to 1.67, 2.14 to 2.15 (30 samples) | 1.35, 2.14       | inside the range |
| Comparator decision (ns), power (uW) | ff          | 0.67, 4.52                              | 0.67, 4.52       | none             |
| OTA gain (dB)                        | tt, ff      | 66.1, 63.2                              | 66.08, 63.23     | none             |

The largest tgate on-resistance at ss differs most. It depends on the drop
across the switch, and with 10 mV in place of 1 mV the bench reads
3.84 kOhm. The earlier note does not give its drop, so the bench keeps the
small-signal figure.

## 5. Failures met

### 5.1 Comparison read as redirection

A `let` with a spaced `>` in the clock bench failed, because the ngspice
control language takes it as output redirection. Comparisons inside `let`
are written with `gt`, `lt`, `ge` and `le`.

### 5.2 Node voltage hidden by a vector

The bias bench first stored the IB1 current in a vector named `ib1`, and the
later `v(ib1)` read that current in place of the node. The current vectors
are now named `current_1` and `current_2`.

### 5.3 Intermediate measures read as figures

Each `meas` prints its own "name = value" line, which signoff reads as a
figure even where a later step fails. The clock bench appends its measures
to a file in the run folder, so that only its closing figures reach the log.

### 5.4 Leakage at the gmin floor

The first multiplexer run read 1.0 pA at tt and 0.8 pA at ss, which is the
current of the default gmin at the pin voltages. With gmin at 1 fS the same
cases read 0.006 and 0.001 pA, and ff moves only from 3.5 to 3.3 pA.

### 5.5 Debug runs without the kit's compatibility mode

A generated deck rerun by plain ngspice read 57.9 dB at ff_1v60 in place of
54.7 dB, because signoff starts ngspice with `ngbehavior=hsa` for this kit.
Reruns of a run folder must set it in their own `.spiceinit`.

## 6. Run time

One `make crossings` takes 8 min 5 s of CPU time (user 473 s, system
12 s) and 4 min 21 s of wall time, with two runs at once and one ngspice
thread a run. The 217 runs of the OTA gain bench take about 4 min of it,
each comparator run about 30 s and each clock generator run about 17 s.
