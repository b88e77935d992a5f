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

Finding R8 comes from a second reading of the plan, after the first cut of
the channel existed. Findings R9 to R12 come from a review of the first
channel's netlists, benches and logic against the specification and the
plan, which ran one stability deck at tt and computed the rest from the
kit's MIM model and a behavioural loop. Findings R13 to R16 come from
building the model command, the logic testbench and the flow, with the
planted faults run against them.

2. Departures from the plan
---------------------------

The fixes of R9 and R12 change three values of the plan, listed below. The
loop equations are unchanged, with c = 5/2.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Quantity
     - Plan
     - Now
     - Reason
   * - a1 = Cs1 / Ci1
     - 1/4 (100 fF / 400 fF)
     - 1/5 (80 fF / 400 fF)
     - R9 and R12
   * - Cs2, Cd2, Ci2
     - 100, 31.25, 200 fF
     - 100, 25, 200 fF (4, 1 and 8 units)
     - R9
   * - VCMI
     - 0.30 V
     - 0.35 V
     - R12

With a1 = 1/5 the state x1 is held on v1 = VCMO + a1 (0.5 V) x1, within
VCMO +/- 0.31 V for ideal blocks, and x2 on v2 = VCMO + a1 a2 (0.5 V) x2,
within VCMO +/- 0.23 V. The input and DAC ratio of integrator1 is exact as
before, so the full scale and the decimator's weights are unchanged.
