* Non-overlap bench of the two-phase clock generator
* ============================================================================
* clockgen.sp  Non-overlap gaps and power of the loaded clock generator
* ============================================================================

.param tclk  = 100n
.param tedge = 1n

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
vsupply    vdd    0      {vdd}
vload      vload  0      {vdd}
vclk       clk_src 0     PULSE(0 {vdd} {tclk} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk       clk_src clk   50

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut       clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 clockgen

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Each phase drives six switches and 30 fF of wiring, PH1 also the
* comparator clock and PH1D the input switch. The loads run from their own
* supply so that the clock generator power excludes their drivers.

* switch inputs at mid-scale
vmid       mid    0      0.75

xph1_1     mid  s11  ph1  vload 0 tgate
xph1_2     mid  s12  ph1  vload 0 tgate
xph1_3     mid  s13  ph1  vload 0 tgate
xph1_4     mid  s14  ph1  vload 0 tgate
xph1_5     mid  s15  ph1  vload 0 tgate
xph1_6     mid  s16  ph1  vload 0 tgate
xph1d_1    mid  s21  ph1d vload 0 tgate
xph1d_2    mid  s22  ph1d vload 0 tgate
xph1d_3    mid  s23  ph1d vload 0 tgate
xph1d_4    mid  s24  ph1d vload 0 tgate
xph1d_5    mid  s25  ph1d vload 0 tgate
xph1d_6    mid  s26  ph1d vload 0 tgate
xph2_1     mid  s31  ph2  vload 0 tgate
xph2_2     mid  s32  ph2  vload 0 tgate
xph2_3     mid  s33  ph2  vload 0 tgate
xph2_4     mid  s34  ph2  vload 0 tgate
xph2_5     mid  s35  ph2  vload 0 tgate
xph2_6     mid  s36  ph2  vload 0 tgate
xph2d_1    mid  s41  ph2d vload 0 tgate
xph2d_2    mid  s42  ph2d vload 0 tgate
xph2d_3    mid  s43  ph2d vload 0 tgate
xph2d_4    mid  s44  ph2d vload 0 tgate
xph2d_5    mid  s45  ph2d vload 0 tgate
xph2d_6    mid  s46  ph2d vload 0 tgate

* 100 fF on each switch, above the largest plate one carries (Cs1, 80 fF)
cs11       s11  0  100f
cs12       s12  0  100f
cs13       s13  0  100f
cs14       s14  0  100f
cs15       s15  0  100f
cs16       s16  0  100f
cs21       s21  0  100f
cs22       s22  0  100f
cs23       s23  0  100f
cs24       s24  0  100f
cs25       s25  0  100f
cs26       s26  0  100f
cs31       s31  0  100f
cs32       s32  0  100f
cs33       s33  0  100f
cs34       s34  0  100f
cs35       s35  0  100f
cs36       s36  0  100f
cs41       s41  0  100f
cs42       s42  0  100f
cs43       s43  0  100f
cs44       s44  0  100f
cs45       s45  0  100f
cs46       s46  0  100f

* phase wiring, as in the channel
cwire1     ph1  0  30f
cwire1d    ph1d 0  30f
cwire2     ph2  0  30f
cwire2d    ph2d 0  30f

* comparator on PH1, inputs at VCMO
vcmo       cmo    0      0.85
vforce     force  0      0
xcomp      cmo cmo ph1 force q qb vload 0 comparator

* input switch on PH1D, COL at mid-scale into Cs1
vtest      test   0      0
xmux       mid mid test ph1d bot vload 0 input_mux
ccs1       bot  0  80f

.control
set num_threads=1
save none
save v(clk) v(ph1) v(ph1d) v(ph2) v(ph2d)
save v(xmux.sel_col) v(xmux.sel_col_b)
save v(xph1_1.en_b) v(xph2_1.en_b)
save v(xph2d_1.en_b)
save vsupply#branch

let failed = 0
let supply = @vsupply[dc]
let level_mid = 0.5 * supply
let level_low = 0.1 * supply
let level_high = 0.9 * supply
set level_mid = "$&level_mid"
set level_low = "$&level_low"
set level_high = "$&level_high"

* Every meas appends to measures.txt rather than the log, so that only the
* figures at the end are read as results.
tran 20p 320n 0 20p

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* Every phase must reach both rails in the second cycle, or the gaps below
* are read on a clock generator that has not started.
foreach phase ph1 ph1d ph2 ph2d
  meas tran top_{$phase} max v({$phase}) from=150n to=310n >> measures.txt
  meas tran bottom_{$phase} min v({$phase}) from=150n to=310n >> measures.txt
  let top = top_{$phase}
  let bottom = bottom_{$phase}
  if (top < 0.95 * supply) | (bottom > 0.05 * supply)
    echo clockgen: $phase does not reach the rails
    let failed = 1
  end
end

* ----------------------------------------------------------------------------
* Gaps at 50 % and 10 %
* ----------------------------------------------------------------------------
* CLK rises at 100, 200 and 300 ns. The gaps are read in the second cycle,
* from PH1D falling to PH2 rising near 250 ns and from PH2D falling to PH1
* rising near 300 ns.
meas tran ph1d_fall    when v(ph1d)=$level_mid fall=1 td=200n >> measures.txt
meas tran ph2_rise     when v(ph2)=$level_mid  rise=1 td=200n >> measures.txt
meas tran ph2d_fall    when v(ph2d)=$level_mid fall=1 td=260n >> measures.txt
meas tran ph1_rise     when v(ph1)=$level_mid  rise=1 td=260n >> measures.txt
meas tran ph1d_fall_10 when v(ph1d)=$level_low fall=1 td=200n >> measures.txt
meas tran ph2_rise_10  when v(ph2)=$level_low  rise=1 td=200n >> measures.txt
meas tran ph2d_fall_10 when v(ph2d)=$level_low fall=1 td=260n >> measures.txt
meas tran ph1_rise_10  when v(ph1)=$level_low  rise=1 td=260n >> measures.txt

* CLK to PH1 sets the start of the comparator's decision at 20 MHz, which the
* flow's input delay of d counts from the CLK pin.
meas tran clk_rise     when v(clk)=$level_mid  rise=1 td=260n >> measures.txt
meas tran clk_fall     when v(clk)=$level_mid  fall=1 td=200n >> measures.txt
meas tran ph1_fall     when v(ph1)=$level_mid  fall=1 td=200n >> measures.txt
let clk_to_ph1 = 1e9 * (ph1_rise - clk_rise)
let clk_to_ph1_fall = 1e9 * (ph1_fall - clk_fall)

let gap_12 = 1e9 * (ph2_rise - ph1d_fall)
let gap_21 = 1e9 * (ph1_rise - ph2d_fall)
let gap_12_10 = 1e9 * (ph2_rise_10 - ph1d_fall_10)
let gap_21_10 = 1e9 * (ph1_rise_10 - ph2d_fall_10)

* ----------------------------------------------------------------------------
* Switch gaps
* ----------------------------------------------------------------------------
* A switch is open once its NMOS gate is below 10 % and its PMOS gate above
* 90 % of the supply, and starts to close when either passes that level the
* other way. The PH1D switch is the input switch, the first one to open.
meas tran mux_n_off  when v(xmux.sel_col)=$level_low    fall=1 td=200n >> measures.txt
meas tran mux_p_off  when v(xmux.sel_col_b)=$level_high rise=1 td=200n >> measures.txt
meas tran ph2_n_on   when v(ph2)=$level_low             rise=1 td=200n >> measures.txt
meas tran ph2_p_on   when v(xph2_1.en_b)=$level_high    fall=1 td=200n >> measures.txt
meas tran ph2d_n_off when v(ph2d)=$level_low            fall=1 td=260n >> measures.txt
meas tran ph2d_p_off when v(xph2d_1.en_b)=$level_high   rise=1 td=260n >> measures.txt
meas tran ph1_n_on   when v(ph1)=$level_low             rise=1 td=260n >> measures.txt
meas tran ph1_p_on   when v(xph1_1.en_b)=$level_high    fall=1 td=260n >> measures.txt

let off_12 = (mux_n_off gt mux_p_off) * mux_n_off + (mux_n_off le mux_p_off) * mux_p_off
let on_12 = (ph2_n_on lt ph2_p_on) * ph2_n_on + (ph2_n_on ge ph2_p_on) * ph2_p_on
let off_21 = (ph2d_n_off gt ph2d_p_off) * ph2d_n_off + (ph2d_n_off le ph2d_p_off) * ph2d_p_off
let on_21 = (ph1_n_on lt ph1_p_on) * ph1_n_on + (ph1_n_on ge ph1_p_on) * ph1_p_on
let switch_12 = 1e9 * (on_12 - off_12)
let switch_21 = 1e9 * (on_21 - off_21)

* ----------------------------------------------------------------------------
* Power over two cycles
* ----------------------------------------------------------------------------
meas tran supply_avg avg i(vsupply) from=110n to=310n >> measures.txt
let clockgen_uw = -1e6 * supply_avg * supply

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let gap = (gap_12 lt gap_21) * gap_12 + (gap_12 ge gap_21) * gap_21
let gap_10 = (gap_12_10 lt gap_21_10) * gap_12_10 + (gap_12_10 ge gap_21_10) * gap_21_10
let switch_gap = (switch_12 lt switch_21) * switch_12 + (switch_12 ge switch_21) * switch_21
if (gap <= 0) | (gap_10 <= 0) | (switch_gap <= 0) | (gap > 20)
  echo clockgen: phases overlap or a gap was not read
  let failed = 1
end
if (clk_to_ph1 <= 0) | (clk_to_ph1 > 20) | (clk_to_ph1_fall <= 0) | (clk_to_ph1_fall > 20)
  echo clockgen: CLK to PH1 not read
  let failed = 1
end
if clockgen_uw <= 0
  echo clockgen: supply current not read
  let failed = 1
end

if failed = 0
  echo gap_ns = $&gap
  echo gap_10pct_ns = $&gap_10
  echo switch_gap_ns = $&switch_gap
  echo gap_ph1d_ph2_ns = $&gap_12
  echo gap_ph2d_ph1_ns = $&gap_21
  echo switch_gap_ph1d_ph2_ns = $&switch_12
  echo switch_gap_ph2d_ph1_ns = $&switch_21
  echo clockgen_uw = $&clockgen_uw
  echo clk_to_ph1_ns = $&clk_to_ph1
  echo clk_to_ph1_fall_ns = $&clk_to_ph1_fall
else
  echo clockgen: no gap printed
end
.endc

.end
