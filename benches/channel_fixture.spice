* ============================================================================
* channel_fixture.spice  Rows of the channel benches, from a pixel model
* ============================================================================

.include benches/channel_rig.spice

* ----------------------------------------------------------------------------
* Rows
* ----------------------------------------------------------------------------
* Rows follow every 144 cycles and run 143. START is one cycle wide around
* each row's edge 0. TEST and BITS rise three cycles before the fourth row's
* START.
.param period    = 144
.param rows      = 4
.param tstop     = {(first + (rows - 1) * period + 144) * tclk}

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
