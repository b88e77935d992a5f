* ============================================================================
* channel_rig.spice  Supplies, clock and logic around the channel
* ============================================================================

.include spice/channel.spice

* KLU takes a channel run at ss from 739 s to 598 s with the whole column
* extracted, and moves A3 by at most 8 counts (channel note, section 3.4).
* The decks that include this rig run transients only.
.options klu

* ----------------------------------------------------------------------------
* Timing, in CLK cycles
* ----------------------------------------------------------------------------
* CLK rises at every whole multiple of tclk, and the first row's cycle 0 is
* edge 8.
.param fclk      = 10e6
.param tclk      = {1/fclk}
.param tedge     = 1n
.param first     = 8

* ----------------------------------------------------------------------------
* Supply and references
* ----------------------------------------------------------------------------
* The analog column and the logic have supplies of their own. VDDA feeds
* the column. The logic runs behind bridges whose levels are VDDD (vddd),
* and the power command adds its share.
.param vddd = {vdd}
vsupply    supply 0 {vdd}
rsupply    supply VDDA 0.5

vrefh_src  refh_src 0 1.25
rrefh      refh_src VREFH 50
vrefl_src  refl_src 0 0.25
rrefl      refl_src VREFL 50
vcmi_src   cmi_src 0 0.35
rcmi       cmi_src VCMI 50
vcmo_src   cmo_src 0 0.85
rcmo       cmo_src VCMO 50

* 10 uA reference with a 100 MOhm source resistance, on a rail of its own so
* that VDDA carries the channel alone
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
* after edge 3, away from any edge.
vresetn    RESETN 0 PWL(0 {vdd} 10n {vdd} 11n 0 {3*tclk + 20n} 0 {3*tclk + 21n} {vdd})
* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
xchannel   COL TBUS VREFH VREFL VCMI VCMO IBIAS CLK
+          RST RSTB FORCE TSEL D PH2 VDDA 0 channel

* ----------------------------------------------------------------------------
* Logic, column_logic in Icarus
* ----------------------------------------------------------------------------
* The Icarus shim maps ports in declaration order, inputs first, each vector
* MSB first. Bridges switch at half the supply and drive 1 ns edges. PH2
* clocks the accumulators.
.model to_logic   adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model from_logic dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)
.model to_meter   dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
.model logic      d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/column_logic.vvp"])

abridge_in [CLK PH2 RESETN START TEST BITS D] [dclk dph2 dresetn dstart dtest dbits dd] to_logic
alogic     [dclk dph2 dresetn dstart dtest dbits dd]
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
