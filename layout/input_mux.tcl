# ============================================================================
# input_mux.tcl  Input multiplexer of COL and TBUS
# ============================================================================

# Input multiplexer: COL and TBUS switches, each driven by a NAND of PH1D
# with TEST or its complement and an inverter
load input_mux
place switch   col_switch   0    0
place inverter col_inverter 2.4  0
place nand2    col_nand     4.0  0
place inverter test_inverter 6.8 0
place nand2    tbus_nand    8.4  0
place inverter tbus_inverter 11.2 0
place switch   tbus_switch  13.0 0

# sel_col_b, sel_col, test_b, test, ph1d
jumper 5.6  0.75 4.45 2.4
jumper 3.0  0.75 1.8
jumper 7.2  5.0  6.2
jumper 9.0  6.8  9.4
jumper 12.0 4.0  8.4

# sel_tbus_b, sel_tbus, out
jumper 5.6  8.85 13.75 11.2
jumper 3.0  10.6 13.75
jumper 10.5 0.27 13.27

