..  ==========================================================================
..  datasheet.rst  Roundel-column channel datasheet
..  ==========================================================================

Roundel-column column ADC channel
=================================

1. Function
-----------

Roundel-column is one column of a column-parallel ADC for a CMOS image
sensor, on SKY130A at 1.8 V. A second-order incremental delta-sigma
modulator converts the pixel's reset level and then its signal level, 64
clock cycles each. A cascade-of-integrators decimator accumulates the reset
conversion with negative sign and the signal conversion with positive sign,
so the 10-bit code is reset minus signal (digital correlated double
sampling). The offsets of both integrators and of the comparator are the same
in both conversions and cancel in the code without trim. A row takes 143
clock cycles, 14.3 us at 10 MHz.

The loop is, in normalised form with u = (V_in - 0.75 V) / 0.5 V and
d = +1 or -1::

    x1[k+1] = x1[k] + u - d[k]
    x2[k+1] = x2[k] + x1[k] - c d[k]        c = 5/2
    d[k]    = sign(x2[k]), forced to +1 in the first cycle of a conversion

and the decimator forms every increment from its values before the edge::

    A3 += s (2 (A2 + A1) + 5 (A1 + b))      b = 1 for d = -1, s = -1 then +1
    A2 += A1
    A1 += b

After the signal conversion A3 holds 43680 (u_reset - u_signal), and
CODE = A3 / 64 rounded and held within 0 to 1023. Full scale is 0.750 V of
reset minus signal, so 1 LSB is 0.732 mV.

The channel contains the blocks below.

.. code-block:: text

                     VDDA, VSSA (analog column, 20.0 x 352.7 um)                              VDDD, VSSD (logic)
    COL  --+                      VREFH VREFL             VCMO
    TBUS --+-- input_mux --[Cs1]--+--[ota/Ci1]-- v1 --[Cs2, Cd2]--[ota/Ci2]-- v2 --> comparator --> d ---> decimator
              (TEST)              |               integrator2                        (StrongARM, SR)         ^  ^
                          VCMI 0.35 V   integrator1                                                          |  |
    CLK --------> clockgen --> ph1 ph1d ph2 ph2d to every switch, PH2 to the decimator -----------------------+  |
    IBIAS 10 uA --> bias (cascode mirrors) --> both OTAs                                                        |
    START TEST BITS RESET_N --> column_ctrl --> rst, rst_n, force, tsel -----------------------------------------+
                                                                            decimator --> CODE[9:0] VALID BITOUT

The capacitors of each integrator come from one MIM unit, listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 24 20 20 36

   * - Capacitor
     - Units
     - Unit
     - Ratio
   * - Cs1, Ci1
     - 2, 10
     - 40 fF
     - a1 = 1/5
   * - Cs2, Cd2, Ci2
     - 4, 1, 8
     - 25 fF
     - a2 = 1/2, Cd2 / Ci2 = 1/8, c = 2 Cd2 / (a1 Cs2) = 5/2

2. Pins
-------

The channel has the pins below. The references, IBIAS and CLK come from
outside the column and are not counted in its power.

.. list-table::
   :header-rows: 1
   :widths: 14 16 22 48

   * - Pin
     - Type
     - Level
     - Function
   * - VDDA, VSSA
     - supply
     - 1.60 to 1.98 V
     - analog column
   * - VDDD, VSSD
     - supply
     - 1.60 to 1.98 V
     - logic, on rails of its own
   * - COL
     - analog in
     - 0.40 to 1.10 V
     - column line from the pixel source follower
   * - TBUS
     - analog in
     - 0.40 to 1.10 V
     - tester-driven test bus
   * - VREFH, VREFL
     - reference
     - 1.25 V, 0.25 V
     - DAC levels
   * - VCMI
     - reference
     - 0.35 V
     - OTA input common mode
   * - VCMO
     - reference
     - 0.85 V
     - integrator reset level and comparator threshold
   * - IBIAS
     - current in
     - 10 uA
     - bias reference
   * - CLK
     - digital in
     - 10 MHz (20 MHz)
     - modulator clock, ph1 is its high half
   * - START
     - digital in
     - one cycle high
     - starts a row, at most once in 143 cycles
   * - TEST, BITS
     - digital in
     - sampled at START
     - select TBUS, and the raw stream on BITOUT
   * - RESET_N
     - digital in
     - low resets
     - asynchronous, released away from a CLK edge
   * - CODE[9:0]
     - digital out
     - 0 to 1023
     - reset minus signal, saturated
   * - VALID
     - digital out
     - one cycle high
     - CODE is new
   * - BITOUT
     - digital out
     - d each cycle
     - raw comparator stream while BITS is latched

3. Row timing
-------------

A row is counted in CLK cycles from cycle 0, the first rising edge that
samples START high, as the following table shows.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Cycles
     - Count
     - Action
   * - 0 to 1
     - 2
     - integrators reset, A3 cleared
   * - 2 to 65
     - 64
     - reset conversion, s = -1, decision 2 forced to +1
   * - 66 to 77
     - 12
     - pixel transfer and column settling, integrators reset in 76 and 77
   * - 78 to 141
     - 64
     - signal conversion, s = +1, decision 78 forced to +1
   * - 142
     - 1
     - CODE loaded, VALID high

START may come again from cycle 143 on. An earlier START restarts the row,
and the aborted row gives no VALID. The comparator decides as PH1 rises
after the rising CLK edge. The decimator takes d and updates its
accumulators as PH2 rises, which the clock generator holds until PH1D has
fallen, so the logic's supply current never lands on a sampling edge.

4. Electrical characteristics
-----------------------------

The figures below come from `.ci/run` in a fresh clone with an empty HOME
on 2026-12-23 at commit 9eb56a2 (`signoff run signoff/channel.toml`), at
the corners tt (1.80 V, 27 C), ss (1.60 V, -20 C, resistors and capacitors
high) and ff (1.98 V, 85 C, low). Minimum and maximum are taken over the
corners or the mismatch samples that the condition names, and typical is
tt. The source says what was simulated: "extracted" is the drawn blocks
from their layouts, in the channel runs the whole column with its wiring,
"schematic" is the OTA alone from its schematic, "model" is the
real-number model with parameters from the block benches at that corner,
and "routed" is the logic after the OpenROAD flow. The conversion rows are
measured with the logic running in Icarus beside the transistors. The
conversion rows drive COL from a thick-oxide nfet follower (W/L 2/0.5,
drain at 3.3 V) with a 5 uA column bias and a 2 pF column line. A weaker
follower loads the line more and reads lower codes.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 9 15

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Resolution
     -
     -
     - 10
     -
     - bit
     - design
   * - Full scale, reset minus signal
     - VREFH - VREFL = 1.00 V
     -
     - 0.750
     -
     - V
     - design
   * - Row time
     - 10 MHz, 143 cycles
     -
     - 14.3
     -
     - us
     - design
   * - Conversion error
     - 0, 0.35, 0.65 V and a TBUS row
     - 0.64
     - 0.80
     - 0.83
     - % FS
     - extracted
   * - Conversion error, 1.60 V
     - ff, 85 C
     -
     - 0.84
     -
     - % FS
     - extracted
   * - Conversion error, 20 MHz
     - tt, ss, ff
     - 0.76
     - 0.98
     - 1.09
     - % FS
     - extracted
   * - Zero reading
     - reset equal to signal
     - 0
     - 0.03
     - 0.03
     - LSB
     - extracted
   * - Zero reading, mismatch
     - ss, 10 samples
     - 0
     -
     - 0.19
     - LSB
     - extracted
   * - Model agreement, code 512
     - 0.375 V row from 1 kOhm and 2 pF, model fed the measured COL levels
     - 0.64
     - 1.31
     - 1.36
     - LSB
     - model, extracted
   * - INL
     - ss parameters, 512 inputs
     -
     - 0.50
     -
     - LSB
     - model
   * - Loop coefficient c
     - integrator steps
     - 2.510
     - 2.517
     - 2.522
     -
     - extracted
   * - OTA DC gain, 0.40 to 1.30 V
     - ss, 30 samples
     - 64.07
     -
     - 64.29
     - dB
     - schematic
   * - OTA DC gain, 0.50 to 1.20 V
     - tt, ss, ff, 30 samples each
     - 65.35
     -
     - 67.30
     - dB
     - schematic
   * - Phase margin, least of 6 loops
     -
     - 61.7
     - 69.0
     - 82.7
     - deg
     - extracted
   * - Comparator decision, 1 mV
     - ss, 30 samples
     - 1.99
     -
     - 2.13
     - ns
     - extracted
   * - Input-referred noise
     - ss, 85 C, estimate
     -
     - 208.6
     -
     - uV rms
     - extracted
   * - Column power, VDDA and VDDD
     - tt, synthesised logic
     -
     - 207.2
     -
     - uW
     - extracted
   * - Logic power
     - tt, 10 MHz, one row
     -
     - 60.64
     -
     - uW
     - routed
   * - Logic slack, 5 % derate
     - 20 MHz, slow, cold slow and fast
     - 0.066
     -
     - 0.278
     - ns
     - routed
   * - CLK to PH1
     - column's phase line
     - 2.90
     - 3.87
     - 6.09
     - ns
     - extracted
   * - Non-overlap gap, least
     - column's phase lines
     - 1.43
     - 1.90
     - 2.99
     - ns
     - extracted
   * - PH1D falling to the decimator's clock
     - ss, ff, routed PH2 tree
     - 1.70
     -
     - 3.59
     - ns
     - extracted
   * - FORCE after PH1 falls
     - ss, ff
     - 0.334
     -
     - 0.711
     - ns
     - extracted
   * - Held levels of v1, v2
     - tt, ss, ff
     - 0.582
     -
     - 1.163
     - V
     - extracted

The noise figure is an estimate from .noise at the transfer states of the
extracted integrators, kT/C of every sampling capacitor and the kT/C that
each reset leaves on Ci1 and Ci2, because ngspice has no periodic noise
analysis. The column power counts VDDA at 154.22 uW and the logic on VDDD
at 53.02 uW from its synthesised netlist. The routed logic reads 60.64 uW
in one run of `make flow logic-power-routed` on the logic sources of this
commit, not in the CI run, and with it the column draws 214.9 uW. CLK to PH1 and the
gaps are read at the clock generator's end of the column's phase lines,
which capacitance-only extraction makes one node each. The clock
generator's own bench (clockgen.toml) drives distributed lines of 90 fF
and the drawn metal-2 resistance, and reads CLK to PH1 6.248 ns at the
near end and 6.275 ns at the far end at ss.

5. Linearity and the model
--------------------------

The model converts 512 DC inputs from 0 to 0.70 V below a 1.10 V reset
level with the parameters of the slow corner. Its transfer and its distance
from the best-fit line are plotted below (inl_lsb 0.477 LSB, gain -0.46 %
against a perfect converter). The ideal loop gives 0.651 LSB over the same
inputs. The INL is set by the loop's own quantisation pattern, which the
leak and offsets of the blocks shift rather than enlarge.

.. image:: model_transfer_ss.png
   :alt: Model transfer and INL at ss

The model parameters at each corner, read by the model command from the
block benches, are listed below with the row at code 512.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss
     - ff
   * - a1 (input), a1 (DAC)
     - 0.1995, 0.1996
     - 0.1997, 0.1999
     - 0.1996, 0.1994
   * - a2, Cd2 / Ci2
     - 0.4971, 0.1248
     - 0.4970, 0.1246
     - 0.4972, 0.1249
   * - Offset step e1, e2 (mV)
     - -1.88, -6.44
     - -1.41, -4.20
     - -2.54, -9.54
   * - OTA gain over 0.50 to 1.20 V (dB)
     - 67.27
     - 66.94
     - 65.63
   * - OTA output range above 40 dB (V)
     - 0.11 to 1.69
     - 0.10 to 1.51
     - 0.16 to 1.85
   * - Comparator trip (mV)
     - 0.017
     - -0.001
     - 0.005
   * - Code at 0.375 V, transistors
     - 507.875
     - 509.875
     - 508.578
   * - Code at 0.375 V, model
     - 509.469
     - 509.516
     - 510.109

The model has no load of the column on its input line. Fed a follower's
unloaded levels instead of the measured COL levels, it fails the 3 LSB
agreement at tt and ff, and from a weaker follower (W/L 1/0.5, 3 uA) it
fails even from the measured levels.

The open-loop response of OTA1 in its reset configuration, its least stable
loop, is shown below at the three corners with both integrators extracted.
It crosses 0 dB at 36.6 to 37.8 MHz with 61.7 (ff), 69.0 (tt) and 82.7 (ss)
degrees of margin.

.. image:: ota1_reset_loop.png
   :alt: Loop gain and phase of OTA1 in reset

Digital CDS removes the offsets of both integrators and the comparator. The
plot below shows, for each of ten mismatch samples at ss, the reset
conversion alone against the ideal linear relation (-10.3 to -34.0 LSB) and
the code of a row whose reset and signal levels are equal (0 to 0.22 LSB).

.. image:: zero_mismatch_ss.png
   :alt: Zero reading over mismatch samples

The plots come from doc/plots.py (`make plots`) on the run folders of the CI
run named above.

6. Test mode
------------

With TEST latched high at START the channel converts TBUS in place of COL,
through the same Cs1 and the same timing, so a tester can drive both levels
of a row from one bus. With BITS latched high BITOUT carries the comparator
decision d of every cycle of both conversions, one bit a clock, ahead of the
decimator. The channel bench converts a fourth row on TBUS (1.10 V stepping
to 0.75 V) with TEST and BITS high while COL is held at 0.45 V, so a dead test
path reads zero, and compares BITOUT with the decisions. The logic testbench
changes TEST and BITS inside rows and checks that they act from the next
START only.

7. Layout
---------

Every analog block is drawn at the column pitch of 20.0 um, each by one
Magic Tcl script from the kit's device generators, and layout/column.tcl
stacks them into the column cell, 20.0 um by 352.7 um (7,053 um2). The
cell abuts a mirrored copy at either side, so two pixel pitches of 10 um
hold one column. The blocks are listed below from the logic's edge.

.. list-table::
   :header-rows: 1
   :widths: 16 18 16 50

   * - Block
     - Size
     - Budget
     - Matching and content
   * - guard band
     - 20.0 x 4.0 um
     -
     - substrate tap on VSSA and n-well ring on VDDA along the logic's edge
   * - bias
     - 20.0 x 13.5 um
     - 20 um
     - mirror units and cascodes on shared diffusion in two cross-quads,
       end dummies; the 30 um resistor in three folded segments
   * - clockgen
     - 20.0 x 16.8 um
     - 20 um
     - three rows between shared rails; both phase rows drawn alike
   * - comparator
     - 20.0 x 19.6 um
     - 25 um
     - input pair and latch mirrored about the column axis, end dummies,
       sensitive nodes between x 6.2 and 13.8 um
   * - integrator2
     - 20.0 x 149.4 um
     - 180 um
     - 3 by 7 units of 25 fF: Cs2 and Cd2 in the centre column, Ci2 in the
       outer columns, common centroid with dummy rows above and below
   * - integrator1
     - 20.0 x 146.4 um
     - 175 um
     - 3 by 6 units of 40 fF: Cs1 in the centre column, Ci1 around it,
       dummy rows above and below; a metal-5 strap on Cs1 matches the
       routing of Ci1's summing node; the input multiplexer as its top row
   * - OTA
     - 20.0 x 60.0 um
     -
     - PMOS mirror in nine rows on shared diffusion, input pair in two
       interdigitated rows with end dummies, NMOS mirror between dummies

The phases, D, DB, RST, RSTB, TSEL, FORCE and the bias lines run down the
column on metal 2 at fixed x, so the blocks join by abutment. References
and supplies cross the pitch as metal-5 straps, 1.6 to 22.5 um wide, which
fill the metal 5 that the blocks leave free and whose pieces the straps of
a row join (column layout note, section 3). DRC
(KLayout and Magic) is clean for every block and the column, LVS matches,
and every block and the column are DRC clean with mirrored copies abutted
at either side. The pins of the column are listed below. The LEF abstract
(build/layout/channel.lef) carries them.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - Pin
     - Edge
     - Layer
     - Position (um)
   * - COL
     - top
     - met2
     - x 2.65 to 3.01
   * - TBUS
     - top
     - met2
     - x 15.65 to 16.01
   * - IBIAS
     - bottom
     - met2
     - x 9.87 to 10.13
   * - PH2
     - bottom
     - met2
     - x 1.25 to 1.45, the decimator's clock
   * - TSEL, CLK
     - bottom
     - met2
     - x 2.25 to 2.45, x 2.75 to 2.95
   * - FORCE, RSTB, RST
     - bottom
     - met2
     - x 17.55 to 17.75, 18.05 to 18.25, 18.55 to 18.75
   * - D
     - bottom
     - met2
     - x 19.55 to 19.75
   * - VSSA
     - both sides
     - met5
     - straps at y 0.3 to 22.2, 230.3 to 233.5, 248.7 to 263.3
   * - VDDA
     - both sides
     - met5
     - straps at y 23.8 to 46.3, 239.9 to 247.1
   * - VCMO
     - both sides
     - met5
     - straps at y 47.9 to 51.1, 207.9 to 211.1, 344.7 to 346.3
   * - VREFL
     - both sides
     - met5
     - straps at y 212.7 to 219.9, 330.3 to 335.9
   * - VREFH
     - both sides
     - met5
     - straps at y 221.5 to 228.7, 337.5 to 343.1
   * - VCMI
     - both sides
     - met5
     - straps at y 235.1 to 238.3, 347.9 to 349.5

.. image:: column_layout.png
   :alt: column layout

.. image:: integrator1_layout.png
   :alt: integrator1 layout

.. image:: integrator2_layout.png
   :alt: integrator2 layout

8. Reference lines along a row
------------------------------

Every column draws charge from VREFH and returns it to VREFL in each
cycle, and the amount follows the pixel level. The channel bench prints
the charge that each reference delivers a cycle over the signal conversion
of each row, listed below at tt from the CI run at commit 9eb56a2. The
reset conversion of every row holds COL at 1.10 V, like the 0 V row.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Input (COL in the signal conversion)
     - VREFH (fC)
     - VREFL (fC)
     - VCMI (fC)
     - VCMO (fC)
   * - 0.65 V (0.45 V)
     - 158.3
     - -157.1
     - 2.8
     - 24.8
   * - 0 V (1.10 V)
     - 142.7
     - -142.1
     - -1.4
     - -29.0
   * - 0.35 V (0.75 V)
     - 246.4
     - -241.9
     - 0.9
     - -0.1

The straps of each line across the pitch add in parallel, 45.3 mOhm a
column for VREFH and VREFL, 120.8 mOhm for VCMI and 72.5 mOhm for VCMO at
the kit's typical metal-5 sheet resistance (29 mOhm a square). A row of N
columns fed at both ends, each column drawing the current i, sags by
i r N^2 / 8 in the middle. The table below takes the largest charge of each
line at 10 MHz (`make strap-drop`, doc/strap_drop.tcl, on the CI run's tt
and ff channel runs).

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Line
     - Corner
     - Current a column (uA)
     - Sag, 1,000 columns (mV)
     - Sag, 2,000 columns (mV)
     - Charge a cycle (fC)
   * - VREFH
     - tt
     - 2.46
     - 14.0
     - 55.8
     - 246.4
   * - VREFL
     - tt
     - -2.42
     - 13.7
     - 54.8
     - -241.9
   * - VCMI
     - tt
     - 0.03
     - 0.4
     - 1.7
     - 2.8
   * - VCMO
     - tt
     - -0.29
     - 2.6
     - 10.5
     - -29.0
   * - VREFH
     - ff
     - 2.53
     - 14.3
     - 57.3
     - 252.8
   * - VREFL
     - ff
     - -2.51
     - 14.2
     - 56.9
     - -251.0

The sags of VREFH and VREFL both narrow the DAC span, so the column in the
middle of a row of 1,000 converts with a gain error of 26 LSB at full scale
against the columns at the ends (27 LSB at ff), and of 106 LSB in a row of
2,000. Because the charge follows the image, this gain error is banding.
The straps alone cannot hold it, so the top level must tap VREFH and VREFL
from a low-impedance grid at least every 137 columns (135 at ff), which
keeps the error within 0.5 LSB. VCMI and VCMO move the integrators'
operating points, an offset that digital CDS removes to the extent that
both conversions see the same sag.

The analog supply carries 85.7 uA a column (154.22 uW at 1.80 V from the
power command). Its straps give 19.5 mOhm a column for VDDA and 14.6 mOhm
for VSSA, so a row of 1,000 columns fed at both ends sags by 209 mV on
VDDA and 156 mV on VSSA in the middle. The top level must feed the
supplies at least every 218 columns (VDDA) and 252 columns (VSSA) to hold
each within 10 mV.

The resistance is computed from the drawn strap rectangles, which is what
resistance extraction gives for a straight strap. Resistance extraction of
the whole column was not run.
