* Clock generator driving the column's phase lines
* ============================================================================
* clockgen_lines.sp  Phase delay and non-overlap at both ends of the lines
* ============================================================================

.include build/xschem/tgate.spice
.include build/xschem/comparator.spice
.include build/xschem/input_mux.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk  = 100n
.param tedge = 1n

* ----------------------------------------------------------------------------
* Phase line
* ----------------------------------------------------------------------------
* 450 um of 0.20 um metal 2, the height of the column, in ten 45 um
* segments. Each segment is the kit's metal-2 wire model, so its sheet
* resistance (0.125 Ohm/sq typical, 0.139 high, 0.111 low) and temperature
* coefficient follow the corner: 281 Ohm over the line at typical. The
* 0.2 fF/um is a line between neighbours at the 0.5 um track pitch, 90 fF
* over the line, held at every corner.
.subckt phase_line NEAR FAR
rseg1   NEAR  n1    sky130_fd_pr__res_generic_m2 w=0.2 l=45
rseg2   n1    n2    sky130_fd_pr__res_generic_m2 w=0.2 l=45
rseg3   n2    n3    sky130_fd_pr__res_generic_m2 w=0.2 l=45
rseg4   n3    n4    sky130_fd_pr__res_generic_m2 w=0.2 l=45
rseg5   n4    n5    sky130_fd_pr__res_generic_m2 w=0.2 l=45
rseg6   n5    n6    sky130_fd_pr__res_generic_m2 w=0.2 l=45
rseg7   n6    n7    sky130_fd_pr__res_generic_m2 w=0.2 l=45
rseg8   n7    n8    sky130_fd_pr__res_generic_m2 w=0.2 l=45
rseg9   n8    n9    sky130_fd_pr__res_generic_m2 w=0.2 l=45
rseg10  n9    FAR   sky130_fd_pr__res_generic_m2 w=0.2 l=45
cnear   NEAR  0     4.5f
cseg1   n1    0     9f
cseg2   n2    0     9f
cseg3   n3    0     9f
cseg4   n4    0     9f
cseg5   n5    0     9f
cseg6   n6    0     9f
cseg7   n7    0     9f
cseg8   n8    0     9f
cseg9   n9    0     9f
cfar    FAR   0     4.5f
.ends phase_line

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
vsupply    vdd     0      {vdd}
vload      vload   0      {vdd}
vclk       clk_src 0      PULSE(0 {vdd} {tclk} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk       clk_src clk    50

* ----------------------------------------------------------------------------
* Device under test and lines
* ----------------------------------------------------------------------------
xdut       clk ph1_near ph1b ph1d_near ph1db ph2_near ph2b ph2d_near ph2db vdd 0 clockgen

xline1     ph1_near   ph1_far   phase_line
xline1d    ph1d_near  ph1d_far  phase_line
xline2     ph2_near   ph2_far   phase_line
xline2d    ph2d_near  ph2d_far  phase_line

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* The switches of both integrators are lumped at the far end, which is the
* slower place for them. The comparator sits just above the clock generator
* and takes PH1 at the near end, the input switch is at the top of the
* column on PH1D. PH2 leaves at the bottom edge for the decimator's clock
* buffer. Every load runs from its own supply, so that the clock generator's
* power excludes their drivers.

* switch inputs at mid-scale
vmid       mid    0      0.75

xph1_1     mid  s11  ph1_far   vload 0 tgate
xph1_2     mid  s12  ph1_far   vload 0 tgate
xph1_3     mid  s13  ph1_far   vload 0 tgate
xph1_4     mid  s14  ph1_far   vload 0 tgate
xph1_5     mid  s15  ph1_far   vload 0 tgate
xph1_6     mid  s16  ph1_far   vload 0 tgate
xph1d_1    mid  s21  ph1d_far  vload 0 tgate
xph1d_2    mid  s22  ph1d_far  vload 0 tgate
xph1d_3    mid  s23  ph1d_far  vload 0 tgate
xph1d_4    mid  s24  ph1d_far  vload 0 tgate
xph1d_5    mid  s25  ph1d_far  vload 0 tgate
xph1d_6    mid  s26  ph1d_far  vload 0 tgate
xph2_1     mid  s31  ph2_far   vload 0 tgate
xph2_2     mid  s32  ph2_far   vload 0 tgate
xph2_3     mid  s33  ph2_far   vload 0 tgate
xph2_4     mid  s34  ph2_far   vload 0 tgate
xph2_5     mid  s35  ph2_far   vload 0 tgate
xph2_6     mid  s36  ph2_far   vload 0 tgate
xph2d_1    mid  s41  ph2d_far  vload 0 tgate
xph2d_2    mid  s42  ph2d_far  vload 0 tgate
xph2d_3    mid  s43  ph2d_far  vload 0 tgate
xph2d_4    mid  s44  ph2d_far  vload 0 tgate
xph2d_5    mid  s45  ph2d_far  vload 0 tgate
xph2d_6    mid  s46  ph2d_far  vload 0 tgate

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

* comparator on PH1, inputs at VCMO
vcmo       cmo    0      0.85
vforce     force  0      0
xcomp      cmo cmo ph1_near force q qb vload 0 comparator

* input switch on PH1D, COL at mid-scale into Cs1
vtest      test   0      0
xmux       mid mid test ph1d_far bot vload 0 input_mux
ccs1       bot  0  80f

* decimator clock buffer on PH2, 20 um of wire below the clock generator
cph2_logic ph2_near  0  4f
xlogic     ph2_near 0 0 vload vload clk_logic sky130_fd_sc_hd__clkbuf_1
clogic     clk_logic  0  5f

.control
set num_threads=1
save none
save v(clk) v(ph1_near) v(ph1d_near) v(ph2_near) v(ph2d_near)
save v(ph1_far) v(ph1d_far) v(ph2_far) v(ph2d_far)
save vsupply#branch

let failed = 0
let supply = @vsupply[dc]
let level_mid = 0.5 * supply
set level_mid = "$&level_mid"

* Every meas appends to measures.txt rather than the log, so that only the
* figures at the end are read as results.
tran 20p 320n 0 20p

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* Every line must reach both rails at its far end in the second cycle, or
* the gaps below are read on a clock generator that has not started.
foreach phase ph1 ph1d ph2 ph2d
  meas tran top_{$phase} max v({$phase}_far) from=150n to=310n >> measures.txt
  meas tran bottom_{$phase} min v({$phase}_far) from=150n to=310n >> measures.txt
  let top = top_{$phase}
  let bottom = bottom_{$phase}
  if (top < 0.95 * supply) | (bottom > 0.05 * supply)
    echo clockgen_lines: $phase does not reach the rails at the far end
    let failed = 1
  end
end

* ----------------------------------------------------------------------------
* Edges at both ends
* ----------------------------------------------------------------------------
* CLK rises at 100, 200 and 300 ns and falls near 150 and 250 ns. PH1 and
* PH1D fall after 250 ns, PH2 and PH2D rise and then fall after 300 ns,
* and PH1 and PH1D rise again.
meas tran clk_rise when v(clk)=$level_mid rise=1 td=260n >> measures.txt
foreach end near far
  meas tran ph1_fall_{$end}  when v(ph1_{$end})=$level_mid  fall=1 td=200n >> measures.txt
  meas tran ph1d_fall_{$end} when v(ph1d_{$end})=$level_mid fall=1 td=200n >> measures.txt
  meas tran ph2_rise_{$end}  when v(ph2_{$end})=$level_mid  rise=1 td=200n >> measures.txt
  meas tran ph2d_rise_{$end} when v(ph2d_{$end})=$level_mid rise=1 td=200n >> measures.txt
  meas tran ph2_fall_{$end}  when v(ph2_{$end})=$level_mid  fall=1 td=260n >> measures.txt
  meas tran ph2d_fall_{$end} when v(ph2d_{$end})=$level_mid fall=1 td=260n >> measures.txt
  meas tran ph1_rise_{$end}  when v(ph1_{$end})=$level_mid  rise=1 td=260n >> measures.txt
  meas tran ph1d_rise_{$end} when v(ph1d_{$end})=$level_mid rise=1 td=260n >> measures.txt
end

* ----------------------------------------------------------------------------
* Delay and gaps
* ----------------------------------------------------------------------------
* Besides the gaps within each pair, the gap from the delayed phase falling
* to the other phase rising is read, since PH1D falls last and the PH2
* switches must not close before the input switch on PH1D has opened.
let clk_to_ph1_near = 1e9 * (ph1_rise_near - clk_rise)
let clk_to_ph1_far = 1e9 * (ph1_rise_far - clk_rise)

let gap_ph1_ph2_near = 1e9 * (ph2_rise_near - ph1_fall_near)
let gap_ph2_ph1_near = 1e9 * (ph1_rise_near - ph2_fall_near)
let gap_ph1d_ph2d_near = 1e9 * (ph2d_rise_near - ph1d_fall_near)
let gap_ph2d_ph1d_near = 1e9 * (ph1d_rise_near - ph2d_fall_near)
let gap_ph1d_ph2_near = 1e9 * (ph2_rise_near - ph1d_fall_near)
let gap_ph2d_ph1_near = 1e9 * (ph1_rise_near - ph2d_fall_near)
let gap_ph1_ph2_far = 1e9 * (ph2_rise_far - ph1_fall_far)
let gap_ph2_ph1_far = 1e9 * (ph1_rise_far - ph2_fall_far)
let gap_ph1d_ph2d_far = 1e9 * (ph2d_rise_far - ph1d_fall_far)
let gap_ph2d_ph1d_far = 1e9 * (ph1d_rise_far - ph2d_fall_far)
let gap_ph1d_ph2_far = 1e9 * (ph2_rise_far - ph1d_fall_far)
let gap_ph2d_ph1_far = 1e9 * (ph1_rise_far - ph2d_fall_far)

let gaps = vector(12)
let gaps[0] = gap_ph1_ph2_near
let gaps[1] = gap_ph2_ph1_near
let gaps[2] = gap_ph1d_ph2d_near
let gaps[3] = gap_ph2d_ph1d_near
let gaps[4] = gap_ph1d_ph2_near
let gaps[5] = gap_ph2d_ph1_near
let gaps[6] = gap_ph1_ph2_far
let gaps[7] = gap_ph2_ph1_far
let gaps[8] = gap_ph1d_ph2d_far
let gaps[9] = gap_ph2d_ph1d_far
let gaps[10] = gap_ph1d_ph2_far
let gaps[11] = gap_ph2d_ph1_far
let gap_min = vecmin(gaps)
let gap_max = vecmax(gaps)

let clk_to_ph1 = (clk_to_ph1_far gt clk_to_ph1_near) * clk_to_ph1_far + (clk_to_ph1_far le clk_to_ph1_near) * clk_to_ph1_near

* ----------------------------------------------------------------------------
* Power over two cycles
* ----------------------------------------------------------------------------
meas tran supply_avg avg i(vsupply) from=110n to=310n >> measures.txt
let clockgen_uw = -1e6 * supply_avg * supply

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if (gap_min <= 0) | (gap_max > 20)
  echo clockgen_lines: phases overlap or a gap was not read
  let failed = 1
end
if (clk_to_ph1_near <= 0) | (clk_to_ph1_far > 20)
  echo clockgen_lines: CLK to PH1 not read
  let failed = 1
end
if clockgen_uw <= 0
  echo clockgen_lines: supply current not read
  let failed = 1
end

if failed = 0
  echo clk_to_ph1_near_ns = $&clk_to_ph1_near
  echo clk_to_ph1_far_ns = $&clk_to_ph1_far
  echo clk_to_ph1_ns = $&clk_to_ph1
  echo gap_ph1_ph2_near_ns = $&gap_ph1_ph2_near
  echo gap_ph2_ph1_near_ns = $&gap_ph2_ph1_near
  echo gap_ph1d_ph2d_near_ns = $&gap_ph1d_ph2d_near
  echo gap_ph2d_ph1d_near_ns = $&gap_ph2d_ph1d_near
  echo gap_ph1d_ph2_near_ns = $&gap_ph1d_ph2_near
  echo gap_ph2d_ph1_near_ns = $&gap_ph2d_ph1_near
  echo gap_ph1_ph2_far_ns = $&gap_ph1_ph2_far
  echo gap_ph2_ph1_far_ns = $&gap_ph2_ph1_far
  echo gap_ph1d_ph2d_far_ns = $&gap_ph1d_ph2d_far
  echo gap_ph2d_ph1d_far_ns = $&gap_ph2d_ph1d_far
  echo gap_ph1d_ph2_far_ns = $&gap_ph1d_ph2_far
  echo gap_ph2d_ph1_far_ns = $&gap_ph2d_ph1_far
  echo gap_min_ns = $&gap_min
  echo clockgen_uw = $&clockgen_uw
else
  echo clockgen_lines: no figure printed
end
.endc

.end
