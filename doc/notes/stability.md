# Stability bench note

## 1. Design

The stability bench (benches/stability.sp) measures the return ratio of each
OTA in its integrator loop. Every loop is a whole channel path built from the
bias cell, integrator1, integrator2 and the comparator, with the channel's
wire estimates on V1, V2, IB1 and IB2, its own supply and references, and
static phases. The six paths share no node, so all loops are injected in the
same two AC runs. The loop under test is broken between the SUM and INN ports
of its integrator, which the drawn integrator1 also brings out, and the other
integrator has the two ports joined as in the channel. D is held high in every
loop.

The six loops are listed below. In every one the other integrator sees the
same phases, so each OTA carries the next stage's input as it does in the
channel.

| Loop          | PH1, PH1D | PH2, PH2D | RST  | Output level |
|---------------|-----------|-----------|------|--------------|
| ota1_hold     | high      | low       | low  | VCMO         |
| ota1_transfer | low       | high      | low  | VCMO         |
| ota1_reset    | low       | high      | high | VCMI         |
| ota2_hold     | high      | low       | low  | VCMO         |
| ota2_transfer | low       | high      | low  | VCMO         |
| ota2_reset    | low       | high      | high | VCMI         |

Reset is taken in ph2, where Cs1 (or Cs2 and Cd2) joins the summing node and
adds a pole with the reset switch. In hold and transfer the integrating
capacitor leaves the summing node without a DC path, so a 1 GH inductor
feeds OUT, shifted down by VCMO - VCMI, into INN. Its impedance passes that of
the integrating capacitor near 10 Hz, and the sweep runs from 1 kHz to
10 GHz at 40 points a decade. In reset the loop closes through its own reset
switch. The deck checks after the operating point that both outputs of every
path sit within 50 mV of their level and that the comparator in the hold
paths has decided. Otherwise it writes no loop data, so the run fails.

The break uses Middlebrook's double injection. One run puts 1 V in series
between SUM and INN and gives tv = -v(SUM) / v(INN). The other injects 1 A
into SUM and gives ti, the current into the SUM side over the current into
the INN side. The return ratio is T = (tv ti - 1) / (tv + ti + 2). The input
pair loads INN with a capacitance that is not small against the SUM side,
and the magnitude of tv alone differs from T by -4 to +38 % at the crossing.

benches/integrator1_stability.sp runs the three OTA1 loops on integrator1
alone, for the configuration of the drawn block. A 5 uA sink with 100 MOhm
stands for the bias cell, and Cs2 behind its switches, drawn from kit devices
in the deck, stands for the next stage. Both decks reach integrator1 through
its ports only, so they run unchanged on the flat extracted netlist.

## 2. Margin rule

benches/loop_margin.tcl reads the loop data and prints the figures. The phase
of T is unwrapped from the first frequency (1 kHz in both benches), where a
healthy loop sits near 0 deg, and is never folded back. Each 0 dB crossing gives a margin of 180 deg plus its
phase, so a crossing at -250 deg reads -70 deg. A crossing phase above 0 deg
(phase lead, as in a broken loop) is measured as its angle to +180 deg. The
loop's margin is the least over its crossings. The gain margin is the least
loss where the phase passes an odd multiple of 180 deg. A loop whose gain
margin is not positive encircles -1, and its phase margin is taken as 0 deg
unless it is already lower. Where the phase passes no odd multiple of
180 deg in the sweep, the loss at 10 GHz is printed as a lower bound and a
line on stderr says so.

The script prints no figure and exits 1 in the cases below.

| Case                                         | Message                            |
|----------------------------------------------|------------------------------------|
| loop file missing                            | no file                            |
| header other than `frequency tv tv ti ti`    | expected the header                |
| a line of other than five finite numbers     | unparsed line                      |
| frequencies that do not rise                 | frequency does not rise            |
| fewer than 10 frequencies                    | fewer than 10                      |
| loop gain below 20 dB at the first frequency | less than 20 dB                    |
| phase beyond 90 deg at the first frequency   | positive feedback at low frequency |
| no 0 dB crossing                             | never crosses 0 dB                 |

The unit tests (tests/unit/loop_margin.test) run tests/cases/known_loops.sp
through ngspice. Its two ideal loops read 62.95 and -70.39 deg against the
analytic 62.95 and -70.40 deg. The unstable loop prints a negative margin,
which fails the row.

## 3. Results

The least phase margin of every loop is listed below in degrees, with the
crossing in MHz, from `signoff sim` on the schematic. The channel bench
holds the xschem netlists with their wire estimates. The integrator1 bench
holds the LVS views, which leave out the OTA's wire capacitors.

| Bench       | Loop          | tt           | ss           | ff           |
|-------------|---------------|--------------|--------------|--------------|
| channel     | ota1_hold     | 87.5 (40.5)  | 94.1 (42.7)  | 79.6 (37.5)  |
| channel     | ota1_transfer | 93.3 (33.6)  | 96.0 (35.0)  | 85.9 (31.8)  |
| channel     | ota1_reset    | 71.5 (40.2)  | 85.0 (39.0)  | 64.4 (39.3)  |
| channel     | ota2_hold     | 95.9 (32.2)  | 100.4 (35.3) | 88.5 (29.5)  |
| channel     | ota2_transfer | 93.5 (20.3)  | 96.2 (20.7)  | 88.6 (19.5)  |
| channel     | ota2_reset    | 75.0 (43.7)  | 84.3 (44.4)  | 67.8 (41.8)  |
| integrator1 | ota1_hold     | 88.5 (40.5)  | 95.2 (43.2)  | 80.5 (37.2)  |
| integrator1 | ota1_transfer | 94.0 (33.5)  | 96.8 (35.4)  | 86.5 (31.5)  |
| integrator1 | ota1_reset    | 72.6 (40.3)  | 86.2 (39.5)  | 65.4 (39.2)  |

The least gain margin is 13.7, 12.0 and 15.6 dB in the channel bench (OTA2
in hold). The former bench read 70.7, 83.9 and 63.3 deg, and the planted
fault miller_on_diode reads 13.8, 0.4 and 17.8 deg in the new one.

## 4. Failures met

### 4.1 A crossing at -250 deg read as +70 deg

The former bench folded the crossing phase into -180 to 180 deg, so an
unstable loop crossing at -250 deg read a margin of +70 deg. The margin is
now 180 deg plus the unwrapped phase, with only phase lead folded, and a
gain margin that is not positive leaves the loop no margin. The known loop
at -250 deg reads -70.4 deg. With the former folding the same test reads
+70.4 deg and fails.

### 4.2 Loops lighter than the channel

The former bench built its loops from the ota cell and bench copies of the
switches and capacitors, with 5 fF on PLATE, no V1 or V2 wiring, no off reset
or DAC switches and no HALF node. Every loop is now a channel path built from
the integrator subcircuits themselves.

### 4.3 Metastable comparator in the operating point

In the hold paths the comparator evaluates with V2 held on VCMO. ngspice's
first Newton iteration failed, and gmin stepping settled on the latch's
metastable point (SA_P and SA_N both at 0.864 V), whose small-signal gain is
not a state the channel ever holds. Starting levels (.nodeset) on the loop
nodes now let the first iteration converge at every corner, and they put the
latch in the decision that D holds. The deck prints SA_N - SA_P and fails
when it is below VDD / 2.

With both integrators extracted the first iteration failed again at ss,
and gmin stepping reached the metastable point whatever starting levels
were set, on the StrongARM and the SR latch alike. The comparator in the
hold paths is now held preset through FORCE: its StrongARM precharges and
its latch holds d = +1, which is the unique operating point. It still loads
v2 with its input pair. Its gate capacitance in precharge differs from
the decided state's by an amount that was not measured, and it lies beside
the 60.5 fF of wiring that integrator2's extraction puts on its output. The deck prints Q - QB and fails when it is below VDD / 2. The least
margins are 69.03, 82.67 and 61.70 deg at tt, ss and ff (`signoff sim
signoff/channel.toml stability`, both integrators extracted, one run
each).

### 4.4 String tests in the ngspice control language

`if $loop eq name` and `if $loop = name` never matched, so every loop would
have been held to VCMO. The levels are a vector indexed in the order of the
loops.

### 4.5 Runs outside signoff

The same run deck gave 89.5 instead of 87.5 deg for ota1_hold when started
by hand, because ngspice then lacks the start-up file that signoff writes
(`set ngbehavior=hsa`), and the kit's models are read differently. Runs by
hand set SPICE_USERINIT_DIR to the spice folder of a signoff run.

## 5. With integrator1 extracted

integrator1.spice carries no wire estimates, because the drawn block is
simulated extracted in both configurations. The first extracted layout took
7 to 8 deg from the OTA1 loops, and OTA1 in reset kept only 56.6 deg at ff.
Its extraction put 81 fF on OUT and 50 fF on TAIL. The second pass of the
layout cut those to 55 and 17 fF (layout note), and the least margins with
VCMI at 0.35 V are listed below in degrees (`signoff sim` on each
configuration, OTA1 in reset least in every case).

| Bench                    | tt    | ss    | ff    | ff, 1.60 V |
|--------------------------|-------|-------|-------|------------|
| channel, schematic       | 71.37 | 84.23 | 64.00 | 64.10      |
| channel, first layout    | 63.74 | 76.89 | 56.63 | 57.07      |
| channel, second layout   | 68.49 | 81.69 | 61.21 | 61.47      |
| integrator1, second pass | 68.50 | 81.93 | 61.13 | 61.39      |

The OTA2 loops read 74.86, 84.23 and 67.37 deg at tt, ss and ff. The LVS
views that the integrator1 configuration uses for a schematic run leave out
the OTA's wire capacitors, which read 1.0 to 1.2 deg high there, but with
the layout in place both benches simulate the same extracted netlist.
