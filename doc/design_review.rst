..  ==========================================================================
..  design_review.rst  Review findings of the channel plan and their tests
..  ==========================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed before any circuit existed, by reviewers who had only
the specification, the locked limits and the plan. Each finding below is
kept with its failing case, its severity, the fix taken into the plan and
the test or run that covers it. Status says whether that test exists in the
project now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 26 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The accumulator updates did not say whether old or new values are
       used. Plain registers read 843.3 codes at 0.65 V and in-order updates
       923.3, against 884.3 intended, -4.3 % and +3.5 % FS.
     - Blocking
     - Every increment is formed from the values before the edge,
       A3 += s (2 (A2 + A1) + 5 (A1 + b)), so bit j weighs m (m + 4).
     - Known answers in the Icarus decimator test: 4352, 5 and 97760.
     - Built
   * - R2
     - In reset each OTA runs at unity gain with Ci on its output, its least
       stable loop. At 32 degrees v1 is still 26 mV off after one cycle, a
       6.7 LSB error.
     - Serious
     - Each OTA is sized for 55 degrees in ph1 hold, ph2 transfer and reset,
       resets last two cycles and Cs2 leaves v1 during reset.
     - The stability bench prints the least margin of six loops at every
       corner, and the channel bench converts 0 V right after 0.65 V.
     - Built
   * - R3
     - An nfet_01v8 follower on the 1.60 V supply cannot hold COL at 1.10 V,
       and its gain of 0.85 puts an expected code taken from the gate PWL
       14 % FS off.
     - Serious
     - The bench pixel is a 3.3 V device on a 3.3 V rail, its gate levels
       are searched at each corner, and expected codes come from the COL
       levels measured in the same run.
     - The channel bench prints the measured COL levels beside each A3, and
       the error script has known-answer unit tests.
     - Built
   * - R4
     - No transistor run converted mid-scale for the model agreement, and no
       bench measured a1, a2 or c, though 5 % on a1 or c moves code 512 by
       3 LSB.
     - Serious
     - The model command converts 0.375 V on transistors at its corner and
       steps both integrators for a1, a2 and c.
     - model_agreement at tt, ss and ff, with the block benches of the
       model command at the same corner.
     - Built
   * - R5
     - The forced first decision reached the decimator only. A latch giving
       -1 there moves the code by 68 LSB.
     - Serious
     - The sequencer holds the comparator in precharge and presets its
       latch through FORCE in the first ph1 of each conversion.
     - The channel bench probes the integrator-1 DAC node in the first ph2
       of both conversions of every row (dac_forced_min_v, held by a goal).
     - Built
   * - R6
     - A pfet_01v8_lvt pair with its body at its source leaves its drains
       0.45 V at ff, 85 C, below what an nfet_01v8 mirror needs, so the pair
       is in triode and accuracy misses by 3 to 5 % FS.
     - Serious
     - An lvt pair with its n-well at VDD and lvt loads in weak inversion,
       or a regular pair if its tail holds at ss.
     - The OTA gain bench prints Vsd - Vsd,sat of the pair and the tail,
       and the accuracy row runs at ff.
     - Built
   * - R7
     - The row table summed to 143 cycles while the text said 142, so START
       every 142 cycles restarts each row before VALID.
     - Minor, serious effect
     - A row is 143 cycles, START comes at most once in 143, benches use
       144 and an aborted row gives no VALID.
     - Icarus sequence test with START periods of 142, 143 and 144 and
       restarts in cycles 1, 65, 77, 141 and 142, counting VALID pulses and
       failing on any unknown output.
     - Built
   * - R8
     - No bench converted through TBUS. A TBUS switch with one drive
       inverted or left open, or built of regular-Vt devices that are off at
       mid-rail at 1.60 V, ss, -20 C, passes every COL row, and the test mode
       is dead in every column.
     - Serious
     - The channel bench converts a fourth row on TBUS (1.10 V stepping to
       0.75 V) with TEST and BITS high while COL is held at 0.45 V. Its error
       counts in error_pct, and BITOUT is compared with the decisions.
     - Row 4 of the channel bench at every corner, and the goal on
       bitout_miss_cycles.
     - Built

   * - R9
     - Cd2 was one 3.8 um plate and Ci2 two 6.92 um units, so their edge
       shares differed and c = Cd2 / Ci2 followed the capacitor corner,
       +0.2 % at tt, +1.7 % with cap high and -2.1 % with cap low against
       5/32. That moved the 0.65 V error by about -0.3, -0.5 and -0.1 % FS,
       most of the spread between corners.
     - Fragile margin
     - Cs2, Cd2 and Ci2 are 4, 1 and 8 units of one 25 fF MIM. Keeping
       Cd2 / Ci2 = 5/32 would have needed 32 units in Ci2, and the kit's
       least MIM (2 um square, about 9 fF) would have made Ci2 near 300 fF.
       a1 was lowered to 1/5 instead (Cs1 and Ci1 are 2 and 10 units of one
       40 fF MIM), which gives c = 2 Cd2 / (a1 Cs2) = 5/2 with
       Cd2 / Cs2 = 1/4. The decimator and its known answers are unchanged.
     - The coefficients bench steps both integrators and prints a1, a2 and
       c at every corner, held by the project row loop_c (2.45 to 2.55).
       The channel error spread between corners is compared in the channel
       note.
     - Built
   * - R10
     - The stability bench folded the crossing phase into -180 to 180
       degrees, so a loop crossing 0 dB at -250 degrees read a margin of +70.
     - Fragile measurement
     - The margin is 180 degrees plus the unwrapped phase, only phase lead
       is folded, and a loop whose gain margin is not positive has no
       margin.
     - Known-answer loops of +63 and -70 degrees through ngspice in the
       loop_margin unit tests, and the planted fault miller_on_diode.
     - Built
   * - R11
     - The stability loops carried 5 fF on PLATE where integrator1 had
       25 fF, and lacked the V1 and V2 wiring, the off reset and DAC
       switches, the HALF node and any wire estimate inside the OTA,
       about 2 degrees at tt.
     - Fragile margin
     - Every loop is a channel path built from the integrator subcircuits
       with static phases, broken between the SUM and INN ports that both
       integrators bring out. The OTA carries wire estimates on X, TAIL, D1
       and CZ, left out of its LVS view. integrator1 is simulated extracted.
     - The phase_margin row on the extracted integrator1, in the channel
       configuration and in the integrator1 configuration.
     - Built
   * - R12
     - For COL from 0.40 to 1.10 V v1 ran from about 0.47 to 1.24 V, and an
       input offset of 25 to 50 mV took it to 1.26 to 1.275 V, where the OTA
       had 54.7 dB at ff, 1.60 V, 85 C.
     - Fragile margin
     - a1 = 1/5 (R9) narrows the v1 swing by a fifth, and VCMI was raised
       from 0.30 to 0.35 V, which gives the input pair 40 mV more Vsd at
       ff, 1.60 V and 2.4 dB more gain over the swing. The channel prints
       the held extremes of v1 and v2 in every run.
     - Project rows v1_swing and v2_swing (0.50 to 1.20 V at every corner),
       ota_gain_loop_swing (60 dB over 0.50 to 1.20 V, 30 samples, at every
       corner and at ff, 1.60 V) and accuracy_ff_1v60 and zero_ff_1v60.
     - Built
   * - R13
     - The coefficients bench held the first level after reset to the
       designed first step. With Cd2 at half its unit, v2 came out 60 mV
       low, the bench printed no coefficient, and the model command stopped
       without a figure, so the INL row could not catch the wrong capacitor.
     - Fragile measurement
     - The reset check subtracts the first step computed from the measured
       ratios, so a wrong capacitor reads as a wrong coefficient.
     - The planted fault cd2_half_unit, which must fail the INL row.
     - Built
   * - R14
     - The ideal loop meets x2 = 0 exactly in some cycles. Without a leak
       the comparator's tie follows floating-point rounding, and a 0.65 V
       row reads A3 = 56594 or 56584 depending on how its input is written.
     - Minor
     - The model's default OTA gain (200 dB) decides every tie, and the
       logic testbench's reference loop carries the same leak.
     - Known answers 56584, 30419 and 32617 in the model testbench of the
       logic bench.
     - Built
   * - R15
     - The comparator bench prints a trip point even from a search that did
       not bracket a decision, which a model would take as its offset.
     - Fragile measurement
     - The model command takes the trip point only with a decision time
       below 100 ns.
     - Unit test parameters-undecided of the model command.
     - Built
   * - R16
     - The flow's first constraints gave d the comparator's 20 ns limit at
       the 20 MHz stretch clock. d is taken on the falling edge, 25 ns after
       the launch, and the path through the A3 adder takes 10.6 ns at the
       slow corner, so setup missed by 5.8 ns.
     - Serious
     - The 20 ns limit belongs to the 10 MHz clock. At 20 MHz every phase
       is halved, and d is constrained to arrive within 10 ns, against
       1.67 ns measured at ss over 30 samples.
     - The flow bench, slack_slow and slack_fast with both CLK edges timed
       and a 5 % derate.
     - Built
   * - R17
     - The flow gave d an input delay of 10 ns from CLK, called half the
       comparator's 20 ns limit, but that limit and the 1.67 ns measured
       count from PH1, which rises about 6 ns after CLK at ss, 1.60 V,
       -20 C. A comparator that met its own limit would put d past the
       falling edge while the flow still reported positive slack.
     - Fragile margin
     - The input delay of d counts from the CLK pin: CLK to PH1 (6.5 ns,
       5.88 ns measured at ss), the decision at 1 mV through the SR latch
       (3 ns, the 20 MHz share) and 0.5 ns for the d line. The flow also
       times the logic on the ss_n40C_1v60 cells. That corner found a
       setup miss of 0.534 ns from d through the A3 adder, so the
       decimator now forms both candidate sums ahead of d, which only
       selects one.
     - Project rows clk_to_ph1 (clock generator bench at ss),
       comparator_20mhz (30 samples at ss) and slack_slow_cold, with
       slack_slow and slack_fast; the flow prints the slack of d at both
       slow corners.
     - Built
   * - R18
     - The coefficients bench read a1 = 0.1952 from its input steps and
       0.1999 from its DAC steps at ff with res and cap high, and its a2
       moved when only integrator1's netlist changed.
     - Fragile measurement
     - Two faults of the bench were found by experiment, no shared node:
       the default reltol of 1e-3 let each step err by about 1 mV, a
       figure that followed the time steps of the whole deck, and COL and
       d changed inside read steps, where the drawn cells' direct coupling
       from the sampling plates to the summing nodes added a step that
       cancels in a conversion. The bench runs at reltol 1e-4, gives each
       half its own supply, references, bias, clock generator and
       controls, reads steps that start and end at the same input and d,
       and reads COL and IN at the fall of PH1D.
     - Project row a1_input_dac_match (within 0.3 % at every corner). The
       readings agree within 0.14 % at tt, ss, ff and the four crossings
       (crossings note, section 3.6).
     - Built
   * - R19
     - The reason of logic_power_budget said that clock gating leaves
       registers unknown under d_cosim until RESET_N, which holds for
       every register, and did not give the gating trial's routed
       figure.
     - Minor
     - The reason gives the gating trial as 43.9 uW synthesised and about
       52 uW routed.
     - None beyond the pending list.
     - Built
   * - R20
     - At the falling CLK edge that ends the forced decision, FORCE might
       fall before PH1 does, and the StrongARM would evaluate briefly
       after the forced decision was taken. The channel bench's 1 ns
       bridges hide the order.
     - Possible race
     - A deck drives the clock generator and the kit's transistor-level
       cells of the routed FORCE path (clock buffers, dfrtn_1 and the
       output buffer) from one CLK, with the comparator as the load.
       FORCE falls 0.748 ns after PH1 at ss and 0.310 ns after it at ff
       in CI (0.249 ns worst of 8 samples at ff on the routed netlist
       before the decimator change), so FORCE holds until PH1 has fallen
       and the logic is unchanged. A latch in the comparator that
       passes FORCE only while PH1 is low would remove the race for any
       logic delay.
     - Project rows force_release_margin (0.2 ns at ss and ff) and
       force_release_no_evaluation (the comparator's internal clock below
       0.2 V).
     - Built
   * - R21
     - The noise estimate left out the kT/C that each reset leaves on Ci1,
       which is drawn anew for each conversion and is not cancelled by
       CDS.
     - Minor
     - The reset noise of Ci1 and Ci2 enters the loop one cycle ahead of
       the first input (weights of m = 65), doubled in power by CDS. It
       adds 36.2 uV rms at ss, 85 C.
     - Unit tests of the noise command: 36.1 uV for 400 fF at 85 C,
       202.5 uV with it giving 205.7 uV, and a negative power failing.
     - Built
   * - R22
     - The stock sky130hd power grid refuses a core narrower than
       28.74 um, so a 20 um logic die cannot be built.
     - Blocking
     - The logic of two adjacent columns is one cell 40 um wide.
     - The flow routed at that floorplan, with the logic placed at pitch.
     - Planned
   * - R23
     - Three 40 fF units with their contact strips across the column need
       20.7 um, and the integrators came to 166 to 196 um against their
       budgets.
     - Serious
     - Units placed with their strips along the column, mirrors in nine
       rows of five fingers, switches in rows of five 3 um cells between
       the control tracks. integrator1 is 146.3 um tall with its input
       multiplexer and integrator2 149.4 um, both 20.0 um wide.
     - DRC and LVS of both cells under signoff, and a DRC of each cell
       with mirrored copies abutted at both sides (kit KLayout deck, run
       once outside CI, clean).
     - Built
   * - R24
     - Extracting integrator2 at the rate of integrator1 would take a
       channel run to 994 to 1,182 s and leave CI short of its 14,400
       core-seconds.
     - Serious
     - Where a channel run spends its time was read first (two thirds in
       device evaluation, channel note, section 3). Every channel run
       simulates signoff's extraction of both integrators with parallel
       fingers merged, which keeps every wiring capacitor. A run at tt
       takes 612 s with both integrators extracted, against 784 s before
       with integrator1 alone. No row, corner or sample was dropped.
     - The README's table of CI runs in core-seconds, from the final CI
       run's folders, beside its wall time, and the channel bench's
       25-minute time-out.
     - Built
   * - R25
     - The victim's code is a staircase of about 1 LSB, so one victim
       level cannot resolve a 0.5 LSB crosstalk limit, and two columns
       give the victim only one neighbour.
     - Serious
     - The bench reads the victim's residue from v2 at each decision, with
       three columns and the victim in the middle.
     - The residue against the ideal loop with a known 0.05 LSB shift,
       and the crosstalk row.
     - Planned
   * - R26
     - The 12-bit mode needs 27.1 us at 10 MHz, and its 21-bit A3 is
       slower on the cold slow cells, where the comparator's share of the
       d budget is taken.
     - Serious
     - The 12-bit mode is a 20 MHz mode. The d path is timed on the
       ss_n40C_1v60 cells as well as ss_100C_1v60.
     - The cold slow timing is built with R17 (slack of d +11.969 ns
       there with the 18-bit A3). The 12-bit mode and its widened
       decimator are planned.
     - Partly built
   * - R27
     - The decimator updated A1, A2 and A3 on the falling CLK edge, 2 to
       6 ns before PH1 and PH1D fall, the instants at which Cs1, Cd2 and
       Cs2 sample, on the one supply that the analog column used. The
       routed logic draws about 3.4 pC a cycle, and its activity differs
       between the two conversions, so CDS does not remove it.
     - Serious
     - The channel has its own analog supply (VDDA, VSSA) and the logic
       its own (VDDD, VSSD), through the netlists, benches and the power
       command, whose row adds both. The accumulators and BITOUT are
       clocked by PH2 from the clock generator, which rises only after
       PH1D has fallen. The flow times PH2 as a second clock half a
       period after CLK with the clock generator's delay as source
       latency. A substrate tap and an n-well ring along the logic's edge
       of the column separate the two.
     - Project row decimator_clock_margin (PH1D falling to the earliest
       leaf of the routed PH2 tree, at least 1 ns at ss and ff: 3.59 and
       1.70 ns in the CI run at commit 9eb56a2), the FORCE rows again with
       the new clocking (0.711 and 0.334 ns), and the logic testbench's
       known answers unchanged. The logic's supply current on the rails of three
       columns belongs to the three-column bench.
     - Partly built
   * - R28
     - VREFH, VREFL, VCMI and VCMO crossed the pitch on 0.35 to 0.4 um of
       metal 3, about 2.4 kOhm along a row of 1,000 columns, and a row's
       reference current follows the image (banding).
     - Serious
     - The channel run prints the charge that each reference delivers a
       cycle at each input level. The column draws every reference and
       supply as metal-5 straps across the pitch, filling the free metal
       5 (1.6 to 22.5 um wide), and a note computes the sag along rows of
       1,000 and 2,000 columns and the tap spacing that keeps the gain
       error within 0.5 LSB.
     - The channel bench's q_*_fc_row* figures, and `make strap-drop`
       (doc/strap_drop.tcl, with unit tests) on the built straps and the
       CI run's charges, tabled in the datasheet, section 8: up to 253 fC
       a cycle from VREFH, 26 LSB of gain error in a row of 1,000, so the
       top level must tap VREFH and VREFL every 137 columns, and the
       supplies every 218 columns for 10 mV.
     - Built
   * - R29
     - .ci/run ran its configurations one after another, and the
       assembled column's own conversion would add a run of over 600 s.
     - Serious
     - The configurations start together after the build, each on its
       share of the 8 cores. `make ci-budget` prints the core-seconds of
       every run and the wall-time critical path, build and unit tests
       and then the longest configuration, against 1,800 s.
     - The README's budget tables from the final CI run's folders:
       11,242 core-seconds of 14,400 and a critical path of 1,679 s of
       1,800 at commit 9eb56a2.
     - Built
   * - R30
     - At reltol 1e-3, solver error alone moves A3 by about 0.16 LSB, a
       third of the 0.5 LSB crosstalk limit.
     - Serious
     - The crosstalk bench runs at reltol 1e-4 with a null case beside
       the row.
     - The three-column bench.
     - Planned
   * - R31
     - The clock generator was loaded for a 150 um column (30 fF a phase
       line) while the assembled column is about 350 um, and CLK to PH1
       read 5.88 ns at ss against the 6.5 ns of the d budget.
     - Margin
     - The final drivers were doubled and the gap inverters shortened to
       L = 1.2 um. CLK to PH1 and the four non-overlap gaps are measured
       in every channel run on the assembled column's extraction, where
       capacitance-only extraction makes each phase line one node. The
       clock generator's own bench drives distributed lines of 90 fF and
       the drawn metal-2 resistance and prints both ends.
     - Project rows clk_to_ph1 (at most 6.5 ns at ss, 6.09 ns) and
       phase_gap (at least 1 ns at every corner, 1.43 ns at ff) on the
       channel bench; clockgen.toml's clk_to_ph1 and gap_min at both ends
       of the lines (6.275 ns and 1.452 ns).
     - Built
   * - R32
     - The documents named neither the pixel follower nor the model's
       input, though a weaker follower or unloaded levels read worse.
     - Minor
     - Datasheet and README name both, and the model's limits.
     - Channel bench conversion rows and the model row.
     - Built

Finding R8 comes from a second reading of the plan, after the first cut of
the channel existed. Findings R9 to R12 come from a review of the first
channel's netlists, benches and logic against the specification and the
plan, which ran one stability deck at tt and computed the rest from the
kit's MIM model and a behavioural loop. Findings R13 to R16 come from
building the model command, the logic testbench and the flow, with the
planted faults run against them. Findings R17 to R21 come from a review of
the drawn integrator1, the model and the flow, which ran one clock
generator and comparator deck at ss, 1.60 V, -20 C. Findings R22 to R26
come from a review of the plan for the drawn column, two columns and the
modes, worked by arithmetic without simulation. Findings R27 to R31 come
from a review of the drawn integrators, their merged extraction, the
changed benches and the plan for the whole column and the CI budget.

2. Departures from the plan
---------------------------

The plan now carries the values that the fixes of R9 and R12 changed
(a1 = 1/5, Cs2, Cd2 and Ci2 of 4, 1 and 8 units of 25 fF, VCMI at 0.35 V).
The as-built design departs from the plan where listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Item
     - Plan
     - As built, and why
   * - Input multiplexer
     - a block of its own, 20 um by 15 um, above integrator1
     - the top row of integrator1's cell, because the multiplexer is part
       of the integrator1 subcircuit; the cell with it is 146.3 um tall,
       within the 175 um of integrator1 alone
   * - PMOS mirror of the OTA
     - nine rows of five fingers, dummies at the block ends
     - nine rows, with a dummy at the ends of the first and last rows
       only, and M0 in the fifth finger column of six rows, 8.2 um beside
       the centroid of M5 and M7 (integrator1 layout note, section 4)
   * - Metal use
     - arrays between metal 3 and metal 4
     - Ci1's top plates are joined by a metal-5 ladder, because the column
       gaps of a 3-wide array have no room for SUM beside TOP, BOT and
       PLATE on metal 4
   * - Extracted netlists
     - signoff's extraction, one MOSFET a finger
     - the same extraction with parallel fingers merged, in every channel
       run (R24)
   * - Decimator
     - A3 += s (2 (A2 + A1) + 5 (A1 + b))
     - the same sum, with both candidates for b = 0 and b = 1 formed ahead
       of d (R17)
   * - Decimator clock
     - PH2 from the clock generator or an equal delay of CLK
     - PH2 itself, a pin of the column toward the logic, so the
       accumulators can never move ahead of PH1D at any corner (R27)
   * - Phase complements
     - the phases and their complements run down the column
     - the four phases only; every switch's driver makes its own
       complement, so PH1B, PH1DB, PH2B and PH2DB stay inside the clock
       generator (layout/column.tcl)
   * - Clock generator
     - drivers sized for the phase lines as drawn
     - final drivers doubled and gap inverters shortened from L = 1.5 to
       1.2 um, since the long-L chains set most of CLK to PH1 (clock
       generator note, section 3)
   * - Bias resistor
     - one res_high_po of 30 um
     - three segments of 10 um in series, folded into the 13.5 um cell
       (bias layout note)
   * - Column stack
     - blocks abutted in signal order
     - in that order, with a 4.0 um guard band at the logic's edge and a
       3.0 um spacer under integrator2, where VDDA joins integrator2's
       rail and IB1 leaves its track for a metal-4 lane at the right
       margin; the column is 20.0 by 352.7 um
   * - Straps
     - one strap a line across the pitch
     - VREFH, VREFL and VCMO have a strap over OTA1 and one at the top,
       and VSSA one under the lower blocks and two over OTA1, because
       integrator1's array leaves no vertical path between them; the
       pieces are joined by the row's straps, which signoff's LVS takes as
       joined ports. VREFH and VREFL still need taps from the top level
       (datasheet, section 8)
   * - Column sign-off
     - the column extracted in every channel run
     - channel.toml and column.toml both simulate the column's extraction
       with parallel fingers merged; the build extracts it under
       column.toml with the merged netlist taken away (-D merged=)
