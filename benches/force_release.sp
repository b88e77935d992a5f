* FORCE release and decimator clock against the column's phases
* ============================================================================
* force_release.sp  FORCE and the decimator clock against the phases
* ============================================================================

* The channel converts with its clock generator, integrators and comparator,
* and FORCE comes from the kit's cells that drive force_d in the routed
* logic, all from one CLK. The cells are those of the path from the clk port
* in build/flow/results/sky130hd/column_logic/base/6_final.v:
*   clkbuf_0_clk (clkbuf_4), clkbuf_3_0__f_clk (clkbuf_4),
*   ctrl.force_d (dfrtn_1, falling edge), output35 (clkdlybuf4s15_1)
* The decimator's clock path from the ph2 port is, in the same netlist:
*   clkbuf_0_ph2 (clkbuf_4), then four clkbuf_4 leaves, of which
*   clkbuf_2_0__f_ph2 drives the fewest flip-flops (seven dfrtp_1) and so
*   gives the earliest edge.
* Each net carries its total capacitance from 6_final.spef, coupling to
* other nets grounded, and every other pin on it is a real cell input. The
* cells run on the logic supply VDDD, the column on VDDA.

.include spice/channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk   = 100n
.param tedge  = 1n
.param forced = 4

* ----------------------------------------------------------------------------
* Supply and references
* ----------------------------------------------------------------------------
vsupply    supply 0 {vdd}
rsupply    supply VDDA 0.5
vlogic     logic_supply 0 {vdd}
rlogic     logic_supply VDD 0.5

vrefh_src  refh_src 0 1.25
rrefh      refh_src VREFH 50
vrefl_src  refl_src 0 0.25
rrefl      refl_src VREFL 50
vcmi_src   cmi_src 0 0.35
rcmi       cmi_src VCMI 50
vcmo_src   cmo_src 0 0.85
rcmo       cmo_src VCMO 50

vbias_rail BIAS_RAIL 0 {vdd}
ibias_src  BIAS_RAIL IBIAS 10u
rbias_src  BIAS_RAIL IBIAS 100meg

* ----------------------------------------------------------------------------
* Clock, inputs and the row logic's other outputs
* ----------------------------------------------------------------------------
* CLK rises at every whole multiple of tclk. Cycle "forced" is the first
* of a conversion: its decision is forced, and FORCE is released at the
* falling edge inside it. RST stands for the rst register and falls as
* that cycle begins.
vclk_src   clk_src 0 PULSE(0 {vdd} {tclk} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk       clk_src CLK 50

vcol_src   col_src 0 1.1
rcol       col_src COL 1k
ccol       COL 0 2p
vtbus      TBUS 0 0.45
vtsel      TSEL 0 0
vrst       RST 0 PWL(0 {vdd} {forced*tclk + 1n} {vdd} {forced*tclk + 1n + tedge} 0)
vrstb      RSTB 0 PWL(0 0 {forced*tclk + 1n} 0 {forced*tclk + 1n + tedge} {vdd})

* decode of the force register's D, valid from the rising edge of the
* cycle before the forced one to the rising edge of the forced one
vdecode    DECODE 0 PWL(0 0 {(forced - 1)*tclk + 2n} 0 {(forced - 1)*tclk + 2n + tedge} {vdd}
+          {forced*tclk + 2n} {vdd} {forced*tclk + 2n + tedge} 0)

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
xchannel   COL TBUS VREFH VREFL VCMI VCMO IBIAS CLK
+          RST RSTB FORCE TSEL D PH2 VDDA 0 channel

* ----------------------------------------------------------------------------
* Logic path from clk to force_d
* ----------------------------------------------------------------------------
* Pins are A VGND VNB VPB VPWR X for the buffers and
* CLK_N D RESET_B VGND VNB VPB VPWR Q for the flip-flop.
xroot      CLK        0 0 VDD VDD CLK_ROOT sky130_fd_sc_hd__clkbuf_4
xleaf      CLK_ROOT   0 0 VDD VDD CLK_LEAF sky130_fd_sc_hd__clkbuf_4
xforce     CLK_LEAF DECODE VDD 0 0 VDD VDD FORCE_Q sky130_fd_sc_hd__dfrtn_1
xout       FORCE_Q    0 0 VDD VDD FORCE sky130_fd_sc_hd__clkdlybuf4s15_1

* the seven other leaf buffers on the root net; a clkbuf_4 input sees its
* own first stage only, so their outputs are left unloaded
xroot_1    CLK_ROOT   0 0 VDD VDD LEAF_1 sky130_fd_sc_hd__clkbuf_4
xroot_2    CLK_ROOT   0 0 VDD VDD LEAF_2 sky130_fd_sc_hd__clkbuf_4
xroot_3    CLK_ROOT   0 0 VDD VDD LEAF_3 sky130_fd_sc_hd__clkbuf_4
xroot_4    CLK_ROOT   0 0 VDD VDD LEAF_4 sky130_fd_sc_hd__clkbuf_4
xroot_5    CLK_ROOT   0 0 VDD VDD LEAF_5 sky130_fd_sc_hd__clkbuf_4
xroot_6    CLK_ROOT   0 0 VDD VDD LEAF_6 sky130_fd_sc_hd__clkbuf_4
xroot_7    CLK_ROOT   0 0 VDD VDD LEAF_7 sky130_fd_sc_hd__clkbuf_4

* the seven other flip-flops on the leaf net, D low and out of reset or set
xflop_1    CLK_LEAF 0 VDD 0 0 VDD VDD Q_1 sky130_fd_sc_hd__dfrtp_1
xflop_2    CLK_LEAF 0 VDD 0 0 VDD VDD Q_2 sky130_fd_sc_hd__dfrtp_1
xflop_3    CLK_LEAF 0 VDD 0 0 VDD VDD Q_3 sky130_fd_sc_hd__dfrtp_1
xflop_4    CLK_LEAF 0 VDD 0 0 VDD VDD Q_4 sky130_fd_sc_hd__dfrtp_1
xflop_5    CLK_LEAF 0 VDD 0 0 VDD VDD Q_5 sky130_fd_sc_hd__dfrtp_1
xflop_6    CLK_LEAF 0 VDD 0 0 VDD VDD Q_6 sky130_fd_sc_hd__dfrtp_1
xflop_s    CLK_LEAF 0 VDD 0 0 VDD VDD Q_S sky130_fd_sc_hd__dfstp_1

* ----------------------------------------------------------------------------
* Decimator clock from PH2
* ----------------------------------------------------------------------------
xph2_root  PH2        0 0 VDD VDD PH2_ROOT sky130_fd_sc_hd__clkbuf_4
xph2_leaf  PH2_ROOT   0 0 VDD VDD PH2_LEAF sky130_fd_sc_hd__clkbuf_4
xph2_1     PH2_ROOT   0 0 VDD VDD PH2_LEAF_1 sky130_fd_sc_hd__clkbuf_4
xph2_2     PH2_ROOT   0 0 VDD VDD PH2_LEAF_2 sky130_fd_sc_hd__clkbuf_4
xph2_3     PH2_ROOT   0 0 VDD VDD PH2_LEAF_3 sky130_fd_sc_hd__clkbuf_4
xacc_1     PH2_LEAF 0 VDD 0 0 VDD VDD A_1 sky130_fd_sc_hd__dfrtp_1
xacc_2     PH2_LEAF 0 VDD 0 0 VDD VDD A_2 sky130_fd_sc_hd__dfrtp_1
xacc_3     PH2_LEAF 0 VDD 0 0 VDD VDD A_3 sky130_fd_sc_hd__dfrtp_1
xacc_4     PH2_LEAF 0 VDD 0 0 VDD VDD A_4 sky130_fd_sc_hd__dfrtp_1
xacc_5     PH2_LEAF 0 VDD 0 0 VDD VDD A_5 sky130_fd_sc_hd__dfrtp_1
xacc_6     PH2_LEAF 0 VDD 0 0 VDD VDD A_6 sky130_fd_sc_hd__dfrtp_1
xacc_7     PH2_LEAF 0 VDD 0 0 VDD VDD A_7 sky130_fd_sc_hd__dfrtp_1

* routed wiring, total of each net in 6_final.spef
cw_ph2     PH2      0 13.66f
cw_ph2root PH2_ROOT 0 14.22f
cw_ph2leaf PH2_LEAF 0 10.84f
cw_clk     CLK      0 14.05f
cw_root    CLK_ROOT 0 38.00f
cw_leaf    CLK_LEAF 0 9.03f
cw_q       FORCE_Q  0 0.93f
cw_force   FORCE    0 1.44f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.csparam tclk_cs   = {tclk}
.csparam forced_cs = {forced}
.csparam vdd_cs    = {vdd}

.control
set num_threads=1
save v(CLK) v(xchannel.ph1) v(xchannel.ph1d) v(PH2_LEAF) v(FORCE) v(xchannel.xcomp.clk_int) v(D)
let tstop = (forced_cs + 0.9) * tclk_cs
tran 20p $&tstop 0 50p

let failed = 0
let level  = vdd_cs / 2
let rising = (forced_cs - 0.6) * tclk_cs
let edge   = (forced_cs + 0.4) * tclk_cs

* FORCE must have risen in the cycle before
let force_set = -1
meas tran force_set when v(FORCE)=$&level rise=1 td=$&rising
if (force_set < 0) | (force_set > forced_cs * tclk_cs)
  echo force_release: FORCE did not rise before the forced cycle
  let failed = 1
end

* the falling edge of the forced cycle
let clk_fall   = -1
let ph1_fall   = -1
let ph1d_fall  = -1
let leaf_rise  = -1
let force_fall = -1
meas tran clk_fall   when v(CLK)=$&level fall=1 td=$&edge
meas tran ph1_fall   when v(xchannel.ph1)=$&level fall=1 td=$&edge
meas tran ph1d_fall  when v(xchannel.ph1d)=$&level fall=1 td=$&edge
meas tran leaf_rise  when v(PH2_LEAF)=$&level rise=1 td=$&edge
meas tran force_fall when v(FORCE)=$&level fall=1 td=$&edge
if (clk_fall < 0) | (ph1_fall < 0) | (ph1d_fall < 0) | (leaf_rise < 0) | (force_fall < 0)
  echo force_release: an edge of the forced cycle was not found
  let failed = 1
end

* The comparator evaluates while its internal clock is high. A pulse here
* after PH1 has begun to fall is the evaluation that FORCE lets through.
let window_end = clk_fall + 10n
let clk_int_peak = 10
meas tran clk_int_peak max v(xchannel.xcomp.clk_int) from=$&clk_fall to=$&window_end

* the decision held for ph2, +1 as forced
let late = (forced_cs + 0.9) * tclk_cs - 2n
let d_late = 0
meas tran d_late find v(D) at=$&late
if d_late < level
  echo force_release: the forced decision was not held through ph2
  let failed = 1
end

let ph1_ns    = 1e9 * (ph1_fall - clk_fall)
let force_ns  = 1e9 * (force_fall - clk_fall)
let margin_ns = force_ns - ph1_ns
let decimator_ns = 1e9 * (leaf_rise - ph1d_fall)
let peak_v    = clk_int_peak
let forced_v  = d_late

if failed = 0
  echo ph1_fall_ns = $&ph1_ns
  echo force_fall_ns = $&force_ns
  echo force_margin_ns = $&margin_ns
  echo ph1d_to_decimator_ns = $&decimator_ns
  echo clk_int_peak_v = $&peak_v
  echo forced_d_v = $&forced_v
else
  echo force_release: no margin printed
end
.endc

.end
