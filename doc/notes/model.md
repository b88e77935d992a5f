# Model notes

## 1. Design

The real-number model (model/channel_model.sv) stands for the analog channel
on the pins that face the logic. It drives the same column_logic RTL that the
channel benches run in d_cosim, so A3 and CODE come out of the project's own
decimator and sequencer. The integrator outputs are held as deviations from
VCMO, y1 and y2, in volts:

    y1 <- p1 y1 + a1 (V_in - V_mid) - a1_dac (V_ref(d) - V_mid) + e1
    y2 <- p2 y2 + a2 y1 - d k2 (VREFH - VREFL) + e2
    d   = +1 while FORCE is high, else +1 for y2 > trip and -1 otherwise

with V_mid = (VREFH + VREFL) / 2. Each integrator keeps p = 1 - a / A of
its state a cycle, where a is the capacitance switched onto the summing node over Ci
(a1 for integrator 1, a2 + k2 for integrator 2) and A the OTA's DC gain, and
each is held within the output levels where its OTA clips. A reset sets y1
and y2 to the levels that the real reset leaves. The comparator decides on
the rising CLK edge, and both integrators transfer on the falling edge, with
integrator 2 sampling y1 as it stood before the transfer.

The model command (benches/model.tcl) sets every parameter from block
simulations at its own corner, with integrator1 extracted. Its sources are
listed in the following table.

| Parameter                | Bench           | Reading                                                  |
|--------------------------|-----------------|----------------------------------------------------------|
| a1, a1_dac, a2, k2       | coefficients.sp | four steps of each integrator against the sampled levels |
| e1, e2                   | coefficients.sp | mean of the four steps less the sampled inputs' share    |
| r1, r2                   | coefficients.sp | first step after reset, less its expected size           |
| gain1_db, gain2_db       | ota_gain.sp     | least DC gain of each OTA over 0.50 to 1.20 V            |
| high1, low1, high2, low2 | ota_swing.sp    | output range where each OTA's gain stays above 40 dB     |
| trip                     | comparator.sp   | trip point of the search, in the second evaluation       |
| VREFH, VREFL, VCMO       | model_row.sp    | averages at the channel pins during the row              |

The coefficients are read at the clock rate, so incomplete settling of a
transfer shows as a smaller ratio. Each input is read where its switch
opens and each reference where the transfer ends, and the bench runs at a
reltol of 1e-4 (section 2.4). The leak comes from the OTA gain and not
from a step, because it is 1e-4 to 3e-4 a cycle and a step bench reads it no
better than its own offsets.

The same command converts one row at 0.375 V (code 512) on transistors, from
a 1 kOhm source with the 2 pF column line, and on the model from the COL
levels measured in that row. agreement_lsb is the difference of the unrounded
A3 / 64. The model then converts 512 DC inputs from 0 to 0.70 V below a
1.10 V reset level, and inl_lsb is the largest distance of A3 / 64 from its
least-squares line. The ideal loop (no plusargs) converts the same inputs
for inl_ideal_lsb, so the reader sees what the blocks add.

## 2. Failures met and their fixes

### 2.1 Wrong capacitor read as a failed reset

The coefficients bench checked the first level after reset against VCMO
plus the designed first step (60 mV and 75 mV). With Cd2 at half its unit
(the planted fault cd2_half_unit), v2 came out 60 mV lower, the bench printed
no coefficient, and the model command stopped without a figure, which is no
catch. The bench now checks the reset level left after subtracting the first
step computed from the measured ratios. The fault then reads k2 = 0.066 and
c = 1.33, the model agrees with the faulted transistors within 0.33 LSB, and
the INL row fails at 2.77 LSB.

### 2.2 Ties of the ideal loop

With ideal blocks x2 meets exactly zero in some cycles (two in a 1.10 V reset
conversion, and every few cycles at 0.35 V). A model without any leak then
decides by floating-point rounding, and a 0.65 V row reads A3 = 56594 or
56584 depending on how the input is written. The model's default OTA gain of
200 dB leaves a leak below 1e-10 a cycle, which decides every tie the same
way, and the logic testbench's own reference loop carries the same leak. The
codes are equal either way.

### 2.3 Trip point of a failed search

The comparator bench prints its trip point even when the search did not
bracket a decision, and then prints a decision time of 1e9 ns. The model
command takes a trip point only with a decision time below 100 ns.

### 2.4 Parameters read at the default tolerance

The coefficients bench ran at ngspice's default reltol of 1e-3, where each
step of an integrator erred by up to about 1 mV and the error followed the
time steps of the whole deck. At ff with res and cap high, a1 and a1_dac
then differed by up to 2.5 %, a2 moved by 1.8 % between two decks that
held the same circuit in another line order, and the reset levels r1 and
r2 were 8 and 20 mV off (review finding R18, Crossings design note,
section 3.6). The bench now
runs at 1e-4, which reads within 0.03 % of 1e-5, holds the input and d
steady across every read step, and gives each integrator its own
references, clocks and decision lines. The two readings of a1 agree within
0.14 % at every corner and crossing.

With the revised bench and both integrators extracted from their drawn
layouts, the model command reads the figures below (`signoff sim` of the
model bench at ss and at ff, through signoff/channel.toml with integrator2
listed beside integrator1).

| Corner | a1, a1_dac       | r1, r2 (mV)    | agreement_lsb | inl_lsb |
|--------|------------------|----------------|---------------|---------|
| ss     | 0.1973, 0.1974   | -15.6, -33.9   | 0.797         | 0.392   |
| ff     | 0.1963, 0.1962   | -12.6, -30.8   | 1.484         | 0.468   |

The transistor row of the agreement (model_row.sp) still runs at the
default tolerance, and its share of the agreement figure was not measured.
