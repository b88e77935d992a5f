# ============================================================================
# constraint.sdc  Timing constraints of column_logic
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# 20 MHz is the stretch clock, so the 10 MHz row timing holds with it. The
# falling-edge register (force_d) makes its paths from the rising-edge
# registers half-period (25 ns) paths.
create_clock -name clk -period 50.0 [get_ports clk]

set_clock_uncertainty -setup 0.50 [get_clocks clk]  ;# sensor clock jitter and duty-cycle error
set_clock_uncertainty -hold  0.10 [get_clocks clk]  ;# skew to the row logic and the comparator

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]  ;# column clock buffer

# The accumulators and bitout are clocked by PH2 from the column's clock
# generator, so that their switching falls after PH1D has fallen and into
# the settling of ph2. PH2 rises half a period after CLK, later by the
# clock generator's delay from the CLK pin: at most 8.0 ns at ss, 1.60 V,
# -20 C and at least 1.5 ns at ff (clock generator note, and the
# force_release bench, which prints PH1D falling to the decimator's clock).
# Only its rising edge clocks registers.
create_clock -name ph2 -period 50.0 -waveform {25.0 50.0} [get_ports ph2]
set_clock_latency -source -max 8.0 [get_clocks ph2]  ;# CLK falling to PH2 rising, ss, with the column's phase line
set_clock_latency -source -min 1.5 [get_clocks ph2]  ;# the same at ff

set_clock_uncertainty -setup 0.50 [get_clocks ph2]  ;# CLK jitter and duty-cycle error carried through the clock generator
set_clock_uncertainty -hold  0.10 [get_clocks ph2]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports ph2]  ;# the clock generator's PH2 driver seen through the column line

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95  ;# on-chip variation, cells and nets
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

set row_inputs [get_ports {start test bits}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $row_inputs
set_input_delay -clock clk -max 10.0 $row_inputs  ;# row logic register and the row line across the array
set_input_delay -clock clk -min 0.3  $row_inputs  ;# clock to output of the row logic at the fast corner

# d is launched by the comparator latch after PH1 rises and is taken as PH2
# rises, half a period later plus the clock generator's delay. Its delay
# counts from the CLK pin:
# CLK to PH1 through the clock generator (5.9 ns at ss, 1.60 V, -20 C, held
# to 6.5 ns by a project row), the comparator's decision at 1 mV through its
# SR latch (held to 3 ns over 30 samples at ss, the 20 MHz share of its
# 20 ns limit at 10 MHz), and 0.5 ns for the d line down the column.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports d]
set_input_delay -clock clk -max 10.0 [get_ports d]  ;# 6.5 + 3.0 + 0.5 ns, see above
set_input_delay -clock clk -min 0.5  [get_ports d]  ;# fastest decision, 0.67 ns at ff

# reset_n is released by the row logic on the rising edge, so its recovery
# and removal are timed like the other row inputs.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports reset_n]
set_input_delay -clock clk -max 10.0 [get_ports reset_n]  ;# row logic register and the row line
set_input_delay -clock clk -min 0.3  [get_ports reset_n]  ;# clock to output of the row logic at the fast corner

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# Switch drivers of the column: the integrator reset, the comparator preset
# and the test input select.
set switch_outputs [get_ports {rst rst_n force_d tsel}]
set_load 0.010 $switch_outputs                        ;# one driver input and its wire
set_output_delay -clock clk -max 5.0 $switch_outputs  ;# driver delay and switch settling before the next edge
set_output_delay -clock clk -min 0.0 $switch_outputs  ;# the drivers hold no state

# Column readout: code, valid and bitout, with a3 for the benches
set readout_outputs [get_ports {code[*] valid bitout a3[*]}]
set_load 0.020 $readout_outputs                         ;# column readout bus
set_output_delay -clock clk -max 10.0 $readout_outputs  ;# bus settling and the readout latch setup
set_output_delay -clock clk -min 0.0  $readout_outputs  ;# readout latch hold
