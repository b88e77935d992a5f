# Column logic notes

## 1. Design

The column logic is column_ctrl, a sequencer clocked on the rising CLK edge,
and decimator, whose accumulators take d on the falling edge. Both are joined
in column_logic, which the channel deck runs through d_cosim in Icarus and the
flow synthesises. The row sequence and the decimator arithmetic are those of
the architecture (Roundel-column architecture, section 4). Every output
leaves a register, so the analog blocks never see a decode glitch.

The registers of column_logic are listed below.

| Register     | Bits | Clock edge | Content                                     |
|--------------|------|------------|---------------------------------------------|
| cycle        | 8    | rising     | row cycle, 0 to 142                         |
| running      | 1    | rising     | a row is in progress                        |
| tsel, bits_q | 2    | rising     | TEST and BITS as latched at START           |
| rst, valid   | 2    | rising     | integrator reset, CODE is new               |
| code         | 10   | rising     | A3 / 64 rounded and saturated, at cycle 142 |
| force_d      | 1    | falling    | comparator preset (FORCE pin)               |
| a1, a2, a3   | 36   | falling    | accumulators                                |
| bitout       | 1    | falling    | raw decision while BITS is latched          |

## 2. Failures met and their fixes

### 2.1 Port name of FORCE

`force` is a reserved word of SystemVerilog, so the RTL names the
comparator's FORCE pin force_d. The deck may still call the analog node
force.

### 2.2 Unknown $isunknown in Icarus

Icarus 13 takes `$isunknown` of a concatenation as true inside an `if`, even
where it prints 0. Every testbench therefore tests the reduction XOR of its
outputs against 1'bx, which a single x or z bit makes unknown.

### 2.3 Asynchronous reset at time 0 under d_cosim

The Icarus shim of d_cosim sets every input to 0 before the processes start,
so a RESET_N that is low from time 0 gives no falling edge. The registers
then clear at the first CLK edge instead, and the outputs are unknown until
then. A RESET_N that falls after time 0 clears them at once.

### 2.4 Undriven outputs after cell mapping

After dfflibmap, Yosys `check` reported every output undriven, because the
kit cells were unknown modules and their Q pins were not known to be outputs.
The Liberty file is now read with `read_liberty -lib` before synthesis. ABC
also picked lpflow isolation cells, which the script now excludes with
`-dont_use`.

### 2.5 Wire load in OpenSTA

OpenSTA leaves the Liberty default wire load (Small) unused unless it is set,
which read 1.0 uW low. The power script sets it by name.

### 2.6 Logic power above its budget

At typical, 1.8 V and 10 MHz, one row at a 0.35 V input reads 48.75 uW
against the 40 uW that the architecture budgets for the logic (Roundel-column
architecture, section 5). The budget is unmet. The cause is the clock pin
of the 61 flip-flops, about 41 fJ per cycle each in the tt Liberty, which
alone is 25 uW at 10 MHz. The figure includes one clkbuf_8 that stands in for
the clock tree.

The measured share of each group is given below.

| Group         | Power (uW) |
|---------------|------------|
| Sequential    | 29.84      |
| Combinational | 14.00      |
| Clock         | 4.91       |
| Total         | 48.75      |

Gating the clocks of code, tsel and bits_q, which load once a row, read
43.9 uW in a trial netlist. Routing adds about 17 % to the synthesised
figure (section 2.6.1), so the gated logic would read about 52 uW once
routed, still above the budget, and the gating was not adopted. Writing the
A3 increment as 2 A2 + 7 A1 + 5 b read 48.3 uW, too small a saving to keep.

#### 2.6.1 Routed netlist

The same row was run on the routed netlist of the flow (section 3), with the
extracted SPEF and the built clock tree, at typical, 1.8 V and 10 MHz
(`tclsh flow/flow.tcl` and `tclsh benches/logic_power_routed.tcl`, the
commands of `make flow logic-power-routed`, 2026-12-22, on the tree
committed as a5c7a67). It reads 56.72 uW, so the
40 uW budget of the plan is not met, by 16.7 uW. The column still draws
200.0 uW with it (143.31 uW of analog from the power command at tt), within
the specification's 360 uW.

The share of each group is compared below with the synthesised netlist.

| Group         | Synthesised (uW) | Routed (uW) |
|---------------|------------------|-------------|
| Sequential    | 29.84            | 29.22       |
| Combinational | 14.00            | 15.18       |
| Clock         | 4.91             | 12.32       |
| Total         | 48.75            | 56.72       |

The clock share holds the tree of clkbuf_2 and clkbuf_4 and the routed clock
wires. The stock clock tree (clkbuf_16 and dummy loads) read 80.59 uW in
total with the first constraints. The power command keeps the synthesised
figure, because it runs at every sign-off and the flow takes three minutes.

### 2.7 ABC hang in CI

Run from a clean clone with no TERM set, as CI runs it, yosys-abc hung at
its first mapping step. Its TMPDIR was a folder deep inside the run folder,
and ABC hangs where TERM is unset and TMPDIR is long. ABC now gets a short
scratch folder under /tmp, removed when the script ends, and Yosys runs under
a 600 s time-out so that a hang fails the power command.

### 2.8 Setup miss of d at the stretch clock

The first constraints gave d the comparator's whole 20 ns limit after the
rising CLK edge, and d is taken on the falling edge. At 20 MHz that left 5 ns
for the path from d through the A1 + b term, the step and the A3 adder,
which takes 10.6 ns at ss, 1.60 V, 100 C, so the slow corner read -5.827 ns
and timing repair could not close it.

The next constraints gave d 10 ns, called half the comparator's limit, but
both the limit and the 1.67 ns measured count from PH1, which rises about
6 ns after CLK at ss, 1.60 V, -20 C. A comparator that met its own 20 ns
limit would then put d past the falling edge while the flow still reported
positive slack. The input delay of d now counts from the CLK pin as the sum
of three terms, each held by a row of its own:

| Term                                         | Budget (ns) | Measured at ss (ns)       | Row              |
|----------------------------------------------|-------------|---------------------------|------------------|
| CLK to PH1 through the loaded clock generator | 6.5         | 5.88                      | clk_to_ph1       |
| Decision at 1 mV through the SR latch        | 3.0         | 1.67, worst of 30 samples | comparator_20mhz |
| d line down the column to the logic          | 0.5         | not drawn yet             | none             |
| Input delay of d                             | 10.0        |                           |                  |

The measured CLK to PH1 comes from `signoff sim benches/crossings.toml
clockgen --corner ss` (3.82 ns at tt and 2.92 ns at ff). The sum is the
10 ns of the earlier constraints. The comparator's share is taken at -20 C,
so the flow also times the logic on the ss_n40C_1v60 cells and prints the
slack of d at both slow corners.

### 2.9 Failed checks read as a crashed bench

tests/logic/run.tcl exits 1 on any failed check, which `make test` needs.
Run by signoff as the logic bench, that exit made the planted fault
decimator_updated_sum read as a command that gave no figure, which is no
catch, although the benches counted 354 failures. signoff's bench now runs
the script with -bench, whose exit status reports only a testbench that
could not run, so the failures reach signoff as the figure.

### 2.10 Setup miss of d on the cold slow cells

Timed on the ss_n40C_1v60 cells, the routed netlist of the A3 adder missed
setup from d by 0.534 ns, where the ss_100C_1v60 cells gave +1.112 ns. The
path ran from d through the A1 + b term, the factor 5 and the 18-bit adder
to A3. The decimator now forms the part of each increment that does not
depend on d, 2 (A2 + A1) + 5 A1, and both candidate sums of A3 (and of A1)
ahead of the decision, and d only selects one of them at the registers.
The weights and every known answer are unchanged. The slack of d rose to
+12.409 ns at ss_100C_1v60 and +11.969 ns at ss_n40C_1v60, and the worst
slack of the whole netlist is +0.272, +0.166 and +0.184 ns at the slow, cold
slow and fast corners (`tclsh flow/flow.tcl` on the changed tree, one run).
The second adder costs power: one row at typical and 10 MHz reads 52.82 uW
synthesised (48.65 uW before) and 61.45 uW on the routed netlist (56.72 uW
before), from `make logic-power` and `make flow logic-power-routed`, one run
each.

### 2.11 Accumulators clocked on PH2

The accumulators and BITOUT took d on the falling CLK edge, 2 to 6 ns
before PH1 and PH1D fall, the instants at which the integrators sample.
column_logic now has a ph2 input, and these registers update as PH2 rises
from the column's clock generator, which holds PH2 low until PH1D has
fallen. The SR latch holds d through ph2, so every known answer is
unchanged. PH2 reaches the logic as a pin of the column and is a second
clock of the flow, half a period after CLK, with the clock generator's
delay from the CLK pin as source latency (8.0 ns at most, 1.5 ns at
least). The routed PH2 tree is a clkbuf_4 root and four clkbuf_4 leaves.
benches/force_release.sp drives it from the column's PH2 and reads PH1D
falling to the earliest leaf at 3.59 ns at ss and 1.70 ns at ff in the CI
run at commit 9eb56a2. One row at typical and 10 MHz reads 53.02 uW
synthesised in that run and 60.64 uW on the routed netlist in one run of
`make flow logic-power-routed` on the same sources.

## 3. Place and route

column_logic is placed and routed by the stock OpenROAD-flow-scripts flow for
sky130hd, configured by flow/config.mk and flow/constraint.sdc. The command
`tclsh flow/flow.tcl`, from the project root, runs synthesis, floorplan,
placement, clock tree, global and detailed routing and finish, each stage
under a time-out. The run folder is $SIGNOFF_DIR when it is set and build/flow
otherwise. Synthesis reads the RTL with read_slang. The flow repairs at the
slow and fast corners together, with a hold margin of 0.1 ns, and the clock
tree is built from clkbuf_2 and clkbuf_4 without dummy loads. The flow's
`make lvs` target fails as installed and is not used.

### 3.1 Constraints

CLK is constrained at 20 MHz, the stretch clock, so the 10 MHz timing holds
with it. PH2 is a second clock of the same period, rising half a period
after CLK plus the clock generator's delay, given as its source latency.
Paths between the rising-edge registers, the falling-edge register of
force_d and the PH2 registers are timed as the fractions of a period that
separate their edges, and appear in the timing reports. Every port delay counts
from the rising edge at the CLK port, so the SDC need not be read again once
the tree is built. The 5 % derate, early and late, is part of the SDC.

The port budgets are listed below.

| Ports                     | Delay, min to max (ns) | Load (fF) | Source or destination                 |
|---------------------------|------------------------|-----------|---------------------------------------|
| start, test, bits         | 0.3 to 10              |           | row logic                             |
| reset_n                   | 0.3 to 10              |           | row logic, recovery and removal timed |
| d                         | 0.5 to 10              |           | comparator, taken as PH2 rises        |
| rst, rst_n, force_d, tsel | 0 to 5                 | 10        | switch drivers of the column          |
| code, valid, bitout, a3   | 0 to 10                | 20        | column readout                        |

### 3.2 Figures

The script prints six figures for the channel sign-off. The figure
violations is the number of markers in the detailed router's last DRC
report plus the nets that check_antennas finds in 6_final.odb. Each slack is
the worse of the setup and hold slack (recovery and removal included), timed
with the corner's Liberty file alone in OpenSTA on 6_final.v and 6_final.spef
with the SDC and propagated clocks, at the slow (ss_100C_1v60), cold slow
(ss_n40C_1v60) and fast (ff_n40C_1v95) corners. The slack of d is the worst
setup slack of a path from the d port, printed for both slow corners. The
SPEF is the flow's one extraction with nominal rules, used at every corner.
The timing reports are timing_slow.log, timing_slow_cold.log and
timing_fast.log in the run folder.

The results of the configuration in flow/ are listed below, from the flow
bench of the CI run at commit 9eb56a2 (2026-12-23).

| Figure                                   | Value                      |
|------------------------------------------|----------------------------|
| violations                               | 0                          |
| slack_slow_ns (ss_100C_1v60)             | 0.278, hold (setup 4.107)  |
| slack_slow_cold_ns (ss_n40C_1v60)        | 0.066, hold (setup 3.809)  |
| slack_fast_ns (ff_n40C_1v95)             | 0.200, hold (setup 5.643)  |
| d_slack_slow_ns, d_slack_slow_cold_ns    | 13.275, 13.096             |

The setup slack fell from 9.671 ns at ss_100C_1v60 with the accumulators on
the falling CLK edge, because A3 now reaches the CODE register in the part
of the period that follows PH2.
