* ============================================================================
* channel_fixture.spice  Bench around the channel, shared by three benches
* ============================================================================

.include spice/channel.spice

* ----------------------------------------------------------------------------
* Timing, in CLK cycles
* ----------------------------------------------------------------------------
* CLK rises at every whole multiple of tclk. The first row's cycle 0 is edge
* 8, rows follow every 144 cycles and run 143.
.param fclk      = 10e6
.param tclk      = {1/fclk}
.param tedge     = 1n
.param first     = 8
.param period    = 144
.param rows      = 4
.param tstop     = {(first + (rows - 1) * period + 144) * tclk}

* ----------------------------------------------------------------------------
* Supply and references
* ----------------------------------------------------------------------------
vsupply    supply 0 {vdd}
rsupply    supply VDD 0.5

vrefh_src  refh_src 0 1.25
rrefh      refh_src VREFH 50
vrefl_src  refl_src 0 0.25
rrefl      refl_src VREFL 50
vcmi_src   cmi_src 0 0.35
rcmi       cmi_src VCMI 50
vcmo_src   cmo_src 0 0.85
rcmo       cmo_src VCMO 50

* 10 uA reference with a 100 MOhm source resistance, on a rail of its own so
* that VDD carries the channel alone
vbias_rail BIAS_RAIL 0 {vdd}
ibias_src  BIAS_RAIL IBIAS 10u
rbias_src  BIAS_RAIL IBIAS 100meg

* ----------------------------------------------------------------------------
* Clock and control pins
* ----------------------------------------------------------------------------
vclk_src   clk_src 0 PULSE(0 {vdd} {tclk} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk       clk_src CLK 50

* RESET_N falls after time 0, because the logic shim starts every input at 0
* and would miss a reset that is low from the start. It is released 20 ns
* after edge 3, away from any edge. START is one cycle wide around each row's
* edge 0. TEST and BITS rise three cycles before the fourth row's START.
vresetn    RESETN 0 PWL(0 {vdd} 10n {vdd} 11n 0 {3*tclk + 20n} 0 {3*tclk + 21n} {vdd})
vstart     START 0 PWL(0 0
+  {(first - 0.5) * tclk}              0    {(first - 0.5) * tclk + tedge}              {vdd}
+  {(first + 0.5) * tclk}              {vdd} {(first + 0.5) * tclk + tedge}             0
+  {(first + period - 0.5) * tclk}     0    {(first + period - 0.5) * tclk + tedge}     {vdd}
+  {(first + period + 0.5) * tclk}     {vdd} {(first + period + 0.5) * tclk + tedge}    0
+  {(first + 2*period - 0.5) * tclk}   0    {(first + 2*period - 0.5) * tclk + tedge}   {vdd}
+  {(first + 2*period + 0.5) * tclk}   {vdd} {(first + 2*period + 0.5) * tclk + tedge}  0
+  {(first + 3*period - 0.5) * tclk}   0    {(first + 3*period - 0.5) * tclk + tedge}   {vdd}
+  {(first + 3*period + 0.5) * tclk}   {vdd} {(first + 3*period + 0.5) * tclk + tedge}  0)
vtest      TEST 0 PWL(0 0 {(first + 3*period - 3) * tclk} 0 {(first + 3*period - 3) * tclk + tedge} {vdd})
vbits      BITS 0 PWL(0 0 {(first + 3*period - 3) * tclk} 0 {(first + 3*period - 3) * tclk + tedge} {vdd})

* ----------------------------------------------------------------------------
* Pixel source follower and column line
* ----------------------------------------------------------------------------
* COL must sit within 5 mV of 1.100, 0.750 and 0.450 V at every corner. Three
* replicas of the follower, each held on one level by a bench servo, give the
* gate levels. The logic co-simulation runs once a session, so the levels
* can't come from a separate sweep.
vpixel     PIXEL 0 3.3
.param follower_w = 2
.param follower_l = 0.5

vtarget_r  TARGET_R 0 1.100
vtarget_m  TARGET_M 0 0.750
vtarget_l  TARGET_L 0 0.450
eservo_r   GATE_R 0 TARGET_R COL_R 1e4
eservo_m   GATE_M 0 TARGET_M COL_M 1e4
eservo_l   GATE_L 0 TARGET_L COL_L 1e4
xreplica_r PIXEL GATE_R COL_R 0 sky130_fd_pr__nfet_g5v0d10v5 w={follower_w} l={follower_l} nf=1
+          ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xreplica_m PIXEL GATE_M COL_M 0 sky130_fd_pr__nfet_g5v0d10v5 w={follower_w} l={follower_l} nf=1
+          ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xreplica_l PIXEL GATE_L COL_L 0 sky130_fd_pr__nfet_g5v0d10v5 w={follower_w} l={follower_l} nf=1
+          ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
icol_r     COL_R 0 5u
icol_m     COL_M 0 5u
icol_l     COL_L 0 5u

* Gate selection, each weight 0 or 1 with 200 ns transfer and 100 ns reset
* ramps. The transfer edge starts in cycle 67. The pixel is reset again just
* after cycle 142, ahead of the next row. In the fourth row the tester
* converts TBUS and COL is held at 0.45 V, so a dead test path reads zero.
* The including deck sets first_transfer, 1 for a full-scale first row and 0
* for a first row with no transfer (reset equal to signal).
vweight_m  WEIGHT_M 0 PWL(0 0
+  {(first + 2*period + 67) * tclk}    0 {(first + 2*period + 67) * tclk + 200n}    1
+  {(first + 2*period + 142.2) * tclk} 1 {(first + 2*period + 142.2) * tclk + 100n} 0)
vweight_l  WEIGHT_L 0 PWL(0 0
+  {(first + 67) * tclk}               0 {(first + 67) * tclk + 200n}  {first_transfer}
+  {(first + 142.2) * tclk} {first_transfer} {(first + 142.2) * tclk + 100n}       0
+  {(first + 2*period + 142.2) * tclk} 0 {(first + 2*period + 142.2) * tclk + 100n} 1)
bgate      gate_src 0 V = v(GATE_R) * (1 - v(WEIGHT_M) - v(WEIGHT_L))
+          + v(GATE_M) * v(WEIGHT_M) + v(GATE_L) * v(WEIGHT_L)
rgate      gate_src GATE 1k
xfollower  PIXEL GATE COL 0 sky130_fd_pr__nfet_g5v0d10v5 w={follower_w} l={follower_l} nf=1
+          ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
icolumn    COL 0 5u
ccolumn    COL 0 2p

* test bus, 1.10 V stepping to 0.75 V in the fourth row's cycle 67
vtbus_src  tbus_src 0 PWL(0 1.10
+  {(first + 3*period + 67) * tclk} 1.10 {(first + 3*period + 67) * tclk + 200n} 0.75)
rtbus      tbus_src TBUS 1k
ctbus      TBUS 0 2p

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
xchannel   COL TBUS VREFH VREFL VCMI VCMO IBIAS CLK
+          RST RSTB FORCE TSEL D DB VDD 0 channel

* ----------------------------------------------------------------------------
* Logic, column_logic in Icarus
* ----------------------------------------------------------------------------
* The Icarus shim maps ports in declaration order, inputs first, each vector
* MSB first. Bridges switch at VDD/2 and drive 1 ns edges.
.model to_logic   adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model to_meter   dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
.model logic      d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/column_logic.vvp"])

abridge_in [CLK RESETN START TEST BITS D] [dclk dresetn dstart dtest dbits dd] to_logic
alogic     [dclk dresetn dstart dtest dbits dd]
+          [drst drstb dforce dtsel dvalid dbitout
+           dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+           da17 da16 da15 da14 da13 da12 da11 da10 da9
+           da8 da7 da6 da5 da4 da3 da2 da1 da0] logic
abridge_out [drst drstb dforce dtsel] [RST RSTB FORCE TSEL] from_logic
abridge_a3  [dvalid dbitout da17 da16 da15 da14 da13 da12 da11 da10 da9
+            da8 da7 da6 da5 da4 da3 da2 da1 da0]
+           [VALID_OUT BITOUT A17 A16 A15 A14 A13 A12 A11 A10 A9
+            A8 A7 A6 A5 A4 A3 A2 A1 A0] to_meter

* ----------------------------------------------------------------------------
* Meters
* ----------------------------------------------------------------------------
* A3 rebuilt from its bits (two's complement, bit 17 negative) and the
* reference span, for the measures only
ba3        A3V 0 V = v(A0) + 2*v(A1) + 4*v(A2) + 8*v(A3) + 16*v(A4) + 32*v(A5)
+          + 64*v(A6) + 128*v(A7) + 256*v(A8) + 512*v(A9) + 1024*v(A10)
+          + 2048*v(A11) + 4096*v(A12) + 8192*v(A13) + 16384*v(A14)
+          + 32768*v(A15) + 65536*v(A16) - 131072*v(A17)
bspan      REF_SPAN 0 V = v(VREFH) - v(VREFL)
