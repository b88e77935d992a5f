# Comparator design note

## 1. Latch state moved the trip point

The SR latch was first built from two NAND gates driven directly by the
StrongARM output nodes SA_P and SA_N. The gate capacitance that each NAND
input presents depends on the state of its other inputs, so the load on SA_P
and SA_N differed with the decision held from the previous cycle. The trip
point was 9.0 mV at ss, 1.60 V, -20 C without mismatch, and a decision at
1 mV below that trip point, taken after a cycle that left Q high, never
resolved.

Each SA node now drives one minimum inverter, and the inverters drive a NOR
latch (SET and RESET are active high). The inverter input load does not depend
on the latch state. FORCE enters the NOR on the LATCH_QB side, and the
LATCH_Q side carries a tied input so that both halves match. The remaining
hysteresis is below 0.1 mV.

## 2. First evaluation after a long precharge

The tail node is not precharged. It settles near 0.63 V after a long
precharge and near 0.43 V after the normal 50 ns one, at ss, 1.60 V, -20 C.
In one mismatch sample the first evaluation after the operating point tripped
at 16.9 mV against -4.7 mV in later cycles. The testbench therefore searches
the trip point in the second of two evaluations at the same input. In the
modulator the first free decision after FORCE sees v2 about 156 mV from VCMO,
far beyond this shift.

## 3. Results

The results below come from the comparator testbench with three tgate loads,
20 fF and one logic input on each output. The power figure is taken with a
decision that alternates every cycle.

| Corner            | Samples | Trip point (mV)  | Decision at 1 mV (ns) | Power at 10 MHz (uW) |
|-------------------|---------|------------------|-----------------------|----------------------|
| ss, 1.60 V, -20 C | 30      | -16.5 to 16.7    | 1.33 to 1.67          | 2.14 to 2.15         |
| tt, 1.80 V, 27 C  | 0       | 0.02             | 0.87                  | 2.87                 |
| ff, 1.98 V, 85 C  | 0       | 0.00             | 0.67                  | 4.52                 |
| ff, 1.60 V, 85 C  | 0       | 0.03             | 0.89                  | 2.61                 |

The input pair was widened from 2 by 0.3 um to 4 by 0.5 um, which brought the
trip point spread over 30 samples from 12.3 mV to 8.1 mV (one sigma).

## 4. Release of FORCE after the forced decision

FORCE holds the StrongARM in precharge (its internal clock is PH1 and not
FORCE) and presets the latch to d = +1 during the first ph1 of each
conversion. column_ctrl releases it with a falling-edge register at the
falling CLK edge of that cycle, the edge at which PH1 also falls. If FORCE
fell first, the internal clock would rise for the overlap and the
StrongARM would evaluate v2, which sits 20 to 35 mV below VCMO after the
reset, against the forced +1 that the decimator takes at the same edge
(review finding R20). The channel bench cannot show the order, because its
logic drives FORCE through bridges with 1 ns of delay, and the flow's
constraints do not time PH1.

The force_release bench converts with the channel cell, so the clock
generator drives its own loads, and drives the channel's FORCE pin from the
kit's transistor-level cells that make force_d in the routed logic. The
path from the clk port is a clkbuf_4 root buffer, a clkbuf_4 leaf buffer,
the dfrtn_1 register and a clkdlybuf4s15_1 output buffer. Each net carries
its capacitance from the flow's SPEF, and the other pins on the clock nets
are the cells that the routed netlist puts there. Both paths start from one
CLK, driven through 50 Ohm with 1 ns edges. Times count from CLK falling
through mid-supply to each signal doing the same, and force_margin_ns is
FORCE less PH1, positive when FORCE holds until PH1 has fallen.

The results are listed below, with both integrators extracted from their
drawn layouts (`signoff sim` of benches/force_release.sp through a
configuration that adds the bench to signoff/channel.toml, `--at temp=-20`
and `--samples 8` for the last two rows).

| Corner                  | PH1 falls (ns) | FORCE falls (ns) | Margin (ns)    | Internal clock peak (mV) |
|-------------------------|----------------|------------------|----------------|--------------------------|
| ss, 1.60 V, -20 C       | 0.758          | 1.501            | 0.743          | 0.9                      |
| tt, 1.80 V, 27 C        | 0.501          | 0.935            | 0.434          | 0.9                      |
| ff, 1.98 V, 85 C        | 0.389          | 0.690            | 0.302          | 1.1                      |
| ff, 1.98 V, -20 C       | 0.388          | 0.695            | 0.306          | 1.3                      |
| ff, 8 mismatch samples  | 0.385 to 0.426 | 0.668 to 0.697   | 0.249 to 0.312 | 1.0 to 1.7               |

FORCE falls after PH1 at every corner, by 0.25 ns at least, the internal
clock stays within 2 mV of ground, and the latch holds d = +1 through ph2.
The margin shrinks as the phase lines are loaded. At ff it read 0.356 ns
with the first integrator1 layout and integrator2 as a schematic, 0.330 ns
with the redrawn integrator1, and 0.302 ns with both drawn. The spread over
mismatch is 0.022 ns (one sigma).

The margin does not rest on the output buffer. With the redrawn integrator1
and integrator2 as a schematic, a buf_2 in place of the clkdlybuf4s15_1
reads 0.278 ns at ff, and force_d taken straight from the register
0.219 ns. The kit's cell netlists carry no layout parasitics. OpenSTA on
the routed netlist and SPEF, without derate, gives CLK to force_d falling
in 1.96 ns at ss_n40C_1v60, 0.97 ns at tt_025C_1v80 and 0.65 ns at
ff_n40C_1v95, against 1.50, 0.94 and 0.69 ns here, so the bench reads the
smaller margin at ss and tt, and about 0.05 ns more than the cold Liberty
corner at ff. The bench names the cells and net capacitances of one flow
run, and a run that changes the clock tree or the output cell of force_d
needs them updated. The decimator change of the logic note, section 2.10,
moved force_d to another leaf of the clock tree, with seven other
flip-flops on it and other net capacitances, and the bench was updated to
that routed netlist. It then reads a margin of 0.748 ns at ss and 0.310 ns
at ff (one `signoff sim` at each corner, both integrators extracted).

The release was left on the falling edge and the RTL is unchanged, because
the order holds with 0.25 ns to spare and each way to remove the race
reaches beyond the logic. A release on the next rising edge would race PH1
rising, which comes only after the non-overlap gap. The real-number model,
however, samples FORCE at the rising CLK edge in zero-delay RTL, where such
a register still reads high, so the model and its row testbench would
force the next decision too unless the model sampled FORCE where PH1 rises.
The other way is a latch in this cell that passes FORCE to the clock gate
only while PH1 is low, so that the internal clock can never see FORCE fall
while PH1 is high, whatever the logic's delay.

## 5. Trip search for the CI budget

The testbench halved the 240 mV search window 17 times, which left the trip
point within 1 uV. Thirteen halvings leave it within 15 uV, 1.5 % of the
1 mV overdrive, and take one sample at ss from about 35 s to 31 s. Both
the channel and the comparator configurations run 30 samples of this
bench. On the extracted comparator without mismatch at ss the decision
reads 2.0495 ns with the trip point at 2.5635 mV, against 2.05 ns and
2.57 mV with 17 halvings (comparator layout note).
