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

After the clock generator's final drivers were doubled and its gap
inverters shortened to L = 1.2 um for the drawn column (clock generator
note, section 3), the clockgen and bias benches were run again at the
seven corners on the schematic (`signoff sim benches/crossings.toml
clockgen bias`, one run). The gap at 50 % now reads 1.55, 2.40 and
1.18 ns at tt, ss and ff, 1.35 ns at ss_1v98 and 1.77 ns at ff_1v60, and
the power 9.8 to 19.0 uW. The switch gap falls to 0.96 ns at ff and
ff_rc_high, still positive, so the switches never overlap. The drawn
block on the column's lines reads 1.45 ns at ff (clock generator layout
note, section 6). The bias cell's resistor in three segments moves IB1 by
less than 0.1 % against the table below. The other tables of this section
were not run again.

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
| ss_1v98    | 75.05                   | 81.46                   | 2.531 | not run                          |
| ff_1v60    | 61.47                   | 66.83                   | 2.546 | 0.75, 0 (CI row)                 |
| ss_rc_low  | 67.72                   | 70.30                   | 2.540 | not run                          |
| ff_rc_high | 73.36                   | 80.14                   | 2.534 | 0.81, 0                          |

OTA1 in reset is the least loop at every crossing, and no crossing is below
the ff corner's 61.2 deg. The c column was read again with the coefficients
bench of section 3.6, on the redrawn integrator1 layout current at that run,
and lies within the 2.45 to 2.55 of the project row loop_c at every
crossing. The first reading of 2.582 at ff_rc_high was a fault of the bench.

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

With integrator1 extracted the coefficients bench read c = 2.582 at
ff_rc_high. Its input steps gave a1 = 0.1952 and its DAC steps 0.1999, and
a2 moved from 0.497 to 0.486 when only integrator1 went from schematic to
extracted, although integrator2 is driven from the bench (review finding
R18). The channel converted within 0.81 % FS at that crossing, where a real
input-to-DAC error of 2.4 % would have cost about 2 % FS, so the bench was
suspect. Two faults of the bench were found, and no coupling through a node
that the halves shared.

The first fault was numerical. The deck ran at ngspice's default reltol of
1e-3, which lets each step err by up to about 1 mV, and the error follows
the time steps of the whole deck. Any change anywhere in the deck then moved
both integrators' readings, even a change of line order. The bench was
rebuilt with one suspect at a time given to integrator2's half alone, each
deck run at ff_rc_high with integrator1 extracted (the layout before its
redraw), at both tolerances. The table below gives the difference of a1
from a1_dac and a2, both fitted to the levels sampled in each step.

| Deck                                    | a1 - a1_dac, 1e-3 | a2, 1e-3 | a1 - a1_dac, 1e-4 | a2, 1e-4 |
|-----------------------------------------|-------------------|----------|-------------------|----------|
| bench as it was                         | -0.69 %           | 0.4937   | +0.07 %           | 0.4968   |
| bench as it was, integrator1 schematic  | +1.00 %           | 0.5071   | +0.09 %           | 0.4969   |
| same deck with its lines reordered      | -2.49 %           | 0.4848   | +0.07 %           | 0.4968   |
| own VREFH and VREFL                     | -1.85 %           | 0.4884   | +0.06 %           | 0.4967   |
| own VCMI and VCMO                       | -1.41 %           | 0.4897   | +0.08 %           | 0.4969   |
| own clock generator                     | -0.06 %           | 0.4957   | +0.11 %           | 0.4968   |
| own D, DB and RST                       | -0.69 %           | 0.4937   | +0.09 %           | 0.4969   |
| own supply and bias                     | -0.13 %           | 0.4958   | +0.07 %           | 0.4968   |
| all of the above                        | -0.06 %           | 0.4958   | +0.09 %           | 0.4969   |
| all of the above, integrator1 schematic | -0.27 %           | 0.4959   | +0.08 %           | 0.4966   |

At 1e-3 the difference ran from -2.49 to +1.00 % and a2 from 0.4848 to
0.5071 over decks that hold the same circuit or give one node to one half,
with no order among the suspects. At 1e-4 no shared node moved a1, a1_dac
or a2 by more than 0.05 %, and a2 no longer follows integrator1's netlist.
A reltol of 1e-5, or a 0.1 ns step limit, reads within 0.03 % of 1e-4. The
reset levels that the model takes as r1 and r2 moved too, by 8 and 20 mV.

The second fault came with the redrawn integrators. At 1e-4 the redrawn
integrator1 still read its input and DAC steps 0.40 % apart, and the four
steps missed the three-parameter fit by 0.30 mV, against 0.05 % and 4 uV
for the schematic. Its extraction holds 1.33 fF from the Cs1 bottom plate
straight to the summing node. Such a path keeps no charge over a cycle whose
plate returns to its level, but COL stepped inside a read cycle, and the
step put 1.33 fF times 0.4 V on Ci1. With COL held across every read cycle
and changed in one that is not read, the two readings agree within 0.001 %
and the fit within 13 uV. The drawn integrator2 holds 1.12 fF from the Cd2
bottom plate to its summing node, and that plate's ph1 level follows d.
With d changing inside read cycles, k2 read 0.1274 against 0.1247 for the
schematic, and 0.1248 once every read step began and ended at the same d.
In the channel COL is steady through a conversion, and the steps that d
puts through such a path sum to the difference of its first and last
levels, so neither is a coefficient of the loop.

The bench now differs from the first one as listed below.

- reltol is 1e-4.
- The input is high in cycles 3 to 8 and low from cycle 9, and d is +1 in
  cycles 3 to 5 and 9 to 10 and -1 in 6 to 8 and 11 to 12. The steps of
  cycles 4, 6, 9 and 11 are read, each of which begins and ends at the
  same input and d.
- Each half has its own supply, references, bias cell, clock generator, D,
  DB and RST. The phases, D, DB and RST carry the channel's wire estimates,
  and integrator1's half also loads its integrator2 with the comparator. A
  copy of integrator1 added to the phases of integrator2's half moved a2 by
  less than 0.02 %, so that half has none.
- D changes 10 ns after the rising CLK edge, after PH1 has risen at every
  corner, as the comparator's decision does.
- COL and IN - VCMO are read where PH1D falls, and VREFH and VREFL just
  before PH2 falls. Reading the inputs where PH1 falls moves a2 by 0.04 %.
  The small cross terms of sampled levels that are not exactly equal are
  solved with the sums and differences.
- The new figure a1_mismatch_pct is 100 (a1 / a1_dac - 1).

The readings of the revised bench are listed below, with integrator1
extracted from its redrawn layout and its fingers merged, as
signoff/channel.toml simulates it (`signoff sim` of the coefficients bench
through that configuration at tt, ss and ff, and through a copy of
benches/crossings.toml that adds integrator1 in the same way at the
crossings).

| Corner                  | a1     | a1_dac | a1_mismatch_pct | a2     | Cd2 / Ci2 | c     |
|-------------------------|--------|--------|-----------------|--------|-----------|-------|
| tt                      | 0.1967 | 0.1968 | -0.06           | 0.4985 | 0.1247    | 2.541 |
| ss                      | 0.1973 | 0.1974 | -0.06           | 0.4986 | 0.1245    | 2.530 |
| ff                      | 0.1963 | 0.1962 | +0.03           | 0.4988 | 0.1247    | 2.548 |
| ss_1v98                 | 0.1971 | 0.1971 | +0.00           | 0.4994 | 0.1246    | 2.531 |
| ff_1v60                 | 0.1962 | 0.1965 | -0.14           | 0.4984 | 0.1247    | 2.546 |
| ss_rc_low               | 0.1962 | 0.1965 | -0.11           | 0.5001 | 0.1248    | 2.540 |
| ff_rc_high              | 0.1973 | 0.1972 | +0.06           | 0.4975 | 0.1243    | 2.534 |
| ff_rc_high, schematic   | 0.1998 | 0.1997 | +0.08           | 0.4974 | 0.1243    | 2.503 |

The two readings of a1 agree within 0.14 % everywhere. What remains changes
sign between corners and moved by up to 0.1 % when the order of the read
steps was changed, so it is at the bench's resolution. Taken as real, 0.14 %
would move the 0.65 V row by about 0.1 % FS. With integrator2 extracted
from its drawn layout as well, the readings of a1 still agree within 0.10 %
at tt, ss, ff and ff_rc_high, and c reads 2.552, 2.541, 2.562 and 2.545,
because a2 falls to 0.497.

The redrawn integrator1 reads a1 0.7 to 0.9 % lower than the one before it
(0.1982 to 0.1988 at tt, ss and ff, read at 1e-4 with the halves apart), so
c reads 2.548 at ff against the 2.55 of loop_c. Its extraction holds
4.68 fF from the Cs1 bottom plate to its top plate beside Cs1 (5.04 fF
before) and 25.8 fF from the summing node to the far plate of Ci1 beside
Ci1 (24.4 fF before). With integrator2 extracted too, c read 2.552 and
2.562 at tt and ff, outside loop_c. The excess was routing on Ci1's side,
and integrator1 now carries a metal-5 strap on Cs1 that matches it
(integrator1 layout note, section 8.3). Both integrators extracted, c then
reads as listed below (`signoff sim signoff/channel.toml coefficients` at
the corners, and the same bench through a copy of benches/crossings.toml
with both drawn cells listed at the crossings, one run each). The pending
row crossing_loop_c_ff_rc_high is closed.

| Corner     | a1     | a1_dac | a1_mismatch_pct | a2     | c     |
|------------|--------|--------|-----------------|--------|-------|
| tt         | 0.1995 | 0.1996 | -0.06           | 0.4971 | 2.516 |
| ss         | 0.1997 | 0.1999 | -0.07           | 0.4970 | 2.509 |
| ff         | 0.1996 | 0.1994 | +0.08           | 0.4972 | 2.520 |
| ss_1v98    | 0.1996 | 0.1995 | +0.04           | 0.4976 | 2.512 |
| ff_1v60    | 0.1995 | 0.1997 | -0.13           | 0.4971 | 2.517 |
| ss_rc_low  | 0.1995 | 0.1997 | -0.12           | 0.4987 | 2.513 |
| ff_rc_high | 0.1998 | 0.1996 | +0.10           | 0.4954 | 2.514 |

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
