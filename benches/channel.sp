* Column channel, four rows of reset minus signal
* ============================================================================
* channel.sp  Channel conversion of 0.65, 0, 0.35 V and a TBUS row
* ============================================================================

.param first_transfer = 1
.include benches/channel_fixture.spice

.csparam tclk_cs   = {tclk}
.csparam first_cs  = {first}
.csparam period_cs = {period}
.csparam tstop_cs  = {tstop}
.csparam vdd_cs    = {vdd}

.control
set num_threads=1
save v(COL) v(TBUS) v(GATE_R) v(GATE_M) v(GATE_L) v(REF_SPAN) v(A3V) v(VALID_OUT) v(D)
save v(BITOUT) v(xchannel.xint1.ref) v(xchannel.v1) v(xchannel.v2)
save i(vrefh_src) i(vrefl_src) i(vcmi_src) i(vcmo_src)
save v(CLK) v(xchannel.ph1) v(xchannel.ph1d) v(PH2) v(xchannel.ph2d)

* ----------------------------------------------------------------------------
* Rows
* ----------------------------------------------------------------------------
* Three rows convert COL, the fourth converts TBUS with TEST and BITS high.
tran 1n $&tstop_cs
rusage all

compose inputs values 0.65 0 0.35 0.35
compose swing_starts values 2.5 78.5
compose swing_ends values 66 142
let dac_min = 10
let v1_low  = 10
let v1_high = -10
let v2_low  = 10
let v2_high = -10
let v1_peak_low  = 10
let v1_peak_high = -10
let v2_peak_low  = 10
let v2_peak_high = -10
echo "" > rows.txt
let r = 0
while r < 4
  let row       = r + 1
  let input     = inputs[r]
  let base      = (first_cs + r * period_cs) * tclk_cs
  let reset_on  = base + 2 * tclk_cs
  let reset_off = base + 66 * tclk_cs
  let sig_on    = base + 78 * tclk_cs
  let sig_off   = base + 142 * tclk_cs
  let loaded    = base + 142.5 * tclk_cs
  let forced_r  = base + 2.75 * tclk_cs
  let forced_s  = base + 78.75 * tclk_cs

  unlet level_reset level_signal ref_mean a3_value valid_level dac_r dac_s
  if r < 3
    meas tran level_reset  avg v(COL)  from=$&reset_on to=$&reset_off
    meas tran level_signal avg v(COL)  from=$&sig_on   to=$&sig_off
  else
    meas tran level_reset  avg v(TBUS) from=$&reset_on to=$&reset_off
    meas tran level_signal avg v(TBUS) from=$&sig_on   to=$&sig_off
    meas tran level_held   avg v(COL)  from=$&reset_on to=$&sig_off
  end
  meas tran ref_mean   avg  v(REF_SPAN) from=$&reset_on to=$&sig_off
  meas tran a3_value   find v(A3V)   at=$&loaded
  meas tran valid_level find v(VALID_OUT) at=$&loaded

* forced decision on the DAC in the first ph2 of each conversion
  meas tran dac_r find v(xchannel.xint1.ref) at=$&forced_r
  meas tran dac_s find v(xchannel.xint1.ref) at=$&forced_s
  if dac_r < dac_min
    let dac_min = dac_r
  end
  if dac_s < dac_min
    let dac_min = dac_s
  end

* Integrator swings over both conversions. The held levels are read late in
* every ph1 from the cycle after release to the last one, and the peaks over
* the whole window include the switching transients.
  let part = 0
  while part < 2
    let swing_from = base + swing_starts[part] * tclk_cs
    let swing_to   = base + swing_ends[part] * tclk_cs
    meas tran part_v1_low  min v(xchannel.v1) from=$&swing_from to=$&swing_to
    meas tran part_v1_high max v(xchannel.v1) from=$&swing_from to=$&swing_to
    meas tran part_v2_low  min v(xchannel.v2) from=$&swing_from to=$&swing_to
    meas tran part_v2_high max v(xchannel.v2) from=$&swing_from to=$&swing_to
    if part_v1_low < v1_peak_low
      let v1_peak_low = part_v1_low
    end
    if part_v1_high > v1_peak_high
      let v1_peak_high = part_v1_high
    end
    if part_v2_low < v2_peak_low
      let v2_peak_low = part_v2_low
    end
    if part_v2_high > v2_peak_high
      let v2_peak_high = part_v2_high
    end
    let cycle = swing_starts[part] + 0.5
    while cycle < swing_ends[part]
      let held_at = base + (cycle + 0.45) * tclk_cs
      meas tran held_v1 find v(xchannel.v1) at=$&held_at
      meas tran held_v2 find v(xchannel.v2) at=$&held_at
      if held_v1 < v1_low
        let v1_low = held_v1
      end
      if held_v1 > v1_high
        let v1_high = held_v1
      end
      if held_v2 < v2_low
        let v2_low = held_v2
      end
      if held_v2 > v2_high
        let v2_high = held_v2
      end
      let cycle = cycle + 1
    end
    let part = part + 1
  end

* Charge that each reference delivers a cycle, over the signal conversion
* of the three COL rows (reset-level charge is that of the zero row)
  if r < 3
    meas tran drawn_refh integ i(vrefh_src) from=$&sig_on to=$&sig_off
    meas tran drawn_refl integ i(vrefl_src) from=$&sig_on to=$&sig_off
    meas tran drawn_cmi  integ i(vcmi_src)  from=$&sig_on to=$&sig_off
    meas tran drawn_cmo  integ i(vcmo_src)  from=$&sig_on to=$&sig_off
    let q_refh = -1e15 * drawn_refh / 64
    let q_refl = -1e15 * drawn_refl / 64
    let q_cmi  = -1e15 * drawn_cmi / 64
    let q_cmo  = -1e15 * drawn_cmo / 64
    echo "q_vrefh_fc_row$&row = $&q_refh"
    echo "q_vrefl_fc_row$&row = $&q_refl"
    echo "q_vcmi_fc_row$&row = $&q_cmi"
    echo "q_vcmo_fc_row$&row = $&q_cmo"
  end

  echo "row $&row input_v $&input a3 $&a3_value vref_span_v $&ref_mean reset_v $&level_reset signal_v $&level_signal valid $&valid_level" >> rows.txt
  echo "a3_row$&row = $&a3_value"
  echo "reset_v_row$&row = $&level_reset"
  echo "signal_v_row$&row = $&level_signal"
  let r = r + 1
end

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* CLK to PH1 and the non-overlap gaps on the column's phase lines, at half
* the supply, in the first row's cycle 20. PH1D falling to PH2 rising, and
* PH2D to PH1, are the shortest.
let half    = vdd_cs / 2
let cycle20 = (first_cs + 20) * tclk_cs - 2n
meas tran clk_rise  when v(CLK)=$&half rise=1 td=$&cycle20
meas tran ph1_rise  when v(xchannel.ph1)=$&half rise=1 td=$&cycle20
meas tran ph1d_rise when v(xchannel.ph1d)=$&half rise=1 td=$&cycle20
meas tran ph1_fall  when v(xchannel.ph1)=$&half fall=1 td=$&cycle20
meas tran ph1d_fall when v(xchannel.ph1d)=$&half fall=1 td=$&cycle20
meas tran ph2_rise  when v(PH2)=$&half rise=1 td=$&ph1_fall
meas tran ph2d_rise when v(xchannel.ph2d)=$&half rise=1 td=$&ph1d_fall
meas tran ph2_fall  when v(PH2)=$&half fall=1 td=$&ph2_rise
meas tran ph2d_fall when v(xchannel.ph2d)=$&half fall=1 td=$&ph2d_rise
meas tran ph1_next  when v(xchannel.ph1)=$&half rise=1 td=$&ph2_fall
meas tran ph1d_next when v(xchannel.ph1d)=$&half rise=1 td=$&ph2d_fall
let clk_to_ph1 = 1e9 * (ph1_rise - clk_rise)
let gap_12   = 1e9 * (ph2_rise - ph1_fall)
let gap_21   = 1e9 * (ph1_next - ph2_fall)
let gap_12d  = 1e9 * (ph2d_rise - ph1d_fall)
let gap_21d  = 1e9 * (ph1d_next - ph2d_fall)
let gap_d2  = 1e9 * (ph2_rise - ph1d_fall)
let gap_d1  = 1e9 * (ph1_next - ph2d_fall)
let gap_least = gap_12
if gap_21 < gap_least
  let gap_least = gap_21
end
if gap_d2 < gap_least
  let gap_least = gap_d2
end
if gap_d1 < gap_least
  let gap_least = gap_d1
end
if gap_12d < gap_least
  let gap_least = gap_12d
end
if gap_21d < gap_least
  let gap_least = gap_21d
end
* An edge taken from the wrong cycle shows as a delay beyond half a period,
* and then no phase figure is printed, so its rows fail.
let half_ns = 0.5e9 * tclk_cs
if (clk_to_ph1 > 0) & (clk_to_ph1 < half_ns) & (gap_least > 0) & (gap_12 < half_ns) & (gap_21 < half_ns) & (gap_12d < half_ns) & (gap_21d < half_ns)
  echo "clk_to_ph1_ns = $&clk_to_ph1"
  echo "gap_ph1_ph2_ns = $&gap_12"
  echo "gap_ph2_ph1_ns = $&gap_21"
  echo "gap_ph1d_ph2d_ns = $&gap_12d"
  echo "gap_ph2d_ph1d_ns = $&gap_21d"
  echo "gap_ph1d_ph2_ns = $&gap_d2"
  echo "gap_ph2d_ph1_ns = $&gap_d1"
  echo "gap_min_ns = $&gap_least"
else
  echo "channel: phase edges out of order, no phase figure printed"
end

* raw stream of the fourth row against the decisions, counted in cycles
let row4      = (first_cs + 3 * period_cs) * tclk_cs
let stream_on = row4 + 2 * tclk_cs
let stream_off = row4 + 142 * tclk_cs
meas tran bitout_mean avg v(BITOUT) from=$&stream_on to=$&stream_off
meas tran decision_mean avg v(D) from=$&stream_on to=$&stream_off
let bitout_miss = abs(140 * (bitout_mean - decision_mean / vdd_cs))
echo "check bitout_miss_cycles $&bitout_miss" >> rows.txt
echo "level_held_v_row4 = $&level_held"

meas tran gate_reset find v(GATE_R) at=$&tclk_cs
meas tran gate_mid   find v(GATE_M) at=$&tclk_cs
meas tran gate_low   find v(GATE_L) at=$&tclk_cs
echo "gate_reset_v = $&gate_reset"
echo "gate_mid_v = $&gate_mid"
echo "gate_low_v = $&gate_low"
echo "check dac_forced_min_v $&dac_min" >> rows.txt
echo "v1_min_v = $&v1_low"
echo "v1_max_v = $&v1_high"
echo "v2_min_v = $&v2_low"
echo "v2_max_v = $&v2_high"
echo "v1_peak_min_v = $&v1_peak_low"
echo "v1_peak_max_v = $&v1_peak_high"
echo "v2_peak_min_v = $&v2_peak_low"
echo "v2_peak_max_v = $&v2_peak_high"
.endc

.end
