* Leakage and on-resistance bench of the input multiplexer
* ============================================================================
* input_mux.sp  Off leakage and on-resistance of the COL and TBUS paths
* ============================================================================

* The default gmin of 1 pS alone draws 1 pA at 1 V, more than the off paths
* leak at tt and ss, so it is lowered here.
.options gmin=1e-15

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------
vsupply    vdd    0      {vdd}
vsample    ph1d   0      {vdd}
vtest      test   0      0

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------
* Each pin is a source on top of LEVEL, so the leakage cases set the pins
* one by one and the on-resistance sweep moves all three together.
vlevel     level  0      0
vcol       col    level  0.40
vtbus      tbus   level  1.10
vout       out    level  0.40

xdut       col tbus test ph1d out vdd 0 input_mux

.control
set num_threads=1
save none
save v(level) v(xdut.sel_col) v(xdut.sel_col_b) v(xdut.sel_tbus) v(xdut.sel_tbus_b)
save vcol#branch vtbus#branch

let failed = 0
let supply = @vsupply[dc]
let leak_unselected = -1
let leak_idle = -1
let ron_col = 1e9
let ron_col_mid = 1e9
let ron_tbus = 1e9
let ron_tbus_mid = 1e9

* ----------------------------------------------------------------------------
* Unselected path
* ----------------------------------------------------------------------------
* Leakage is the current that an off path draws from its input pin, through
* its channel and its junctions. PH1D is high and OUT sits at the selected
* input, and the other input is at the far end of the 0.40 to 1.10 V range,
* in both orders and both modes.
foreach mode 0 1
  if $mode = 0
    alter vtest dc=0
  else
    alter vtest dc=$&supply
  end
  foreach order 0 1
    if $order = 0
      set low = 0.40
      set high = 1.10
    else
      set low = 1.10
      set high = 0.40
    end
    if $mode = 0
      alter vcol dc=$low
      alter vtbus dc=$high
    else
      alter vcol dc=$high
      alter vtbus dc=$low
    end
    alter vout dc=$low
    op

* select decode, on path at the rails and off path at the other rails
    let on_n = -1
    let on_p = -1
    let off_n = -1
    let off_p = -1
    if $mode = 0
      let on_n = v(xdut.sel_col)
      let on_p = v(xdut.sel_col_b)
      let off_n = v(xdut.sel_tbus)
      let off_p = v(xdut.sel_tbus_b)
    else
      let on_n = v(xdut.sel_tbus)
      let on_p = v(xdut.sel_tbus_b)
      let off_n = v(xdut.sel_col)
      let off_p = v(xdut.sel_col_b)
    end
    if (on_n < 0.95 * supply) | (on_p > 0.05 * supply) | (off_n > 0.05 * supply) | (off_p < 0.95 * supply)
      echo input_mux: select decode wrong with TEST at $mode
      let failed = 1
    end

    let leak = -1
    if $mode = 0
      let leak = abs(i(vtbus)) * 1e12
    else
      let leak = abs(i(vcol)) * 1e12
    end
    if leak < 0
      echo input_mux: leakage not read
      let failed = 1
    end
    if leak > leak_unselected
      let leak_unselected = leak
    end
  end
end

* ----------------------------------------------------------------------------
* Idle paths
* ----------------------------------------------------------------------------
* PH1D is low and OUT, the Cs1 bottom plate, is held at VREFH or VREFL.
alter vsample dc=0
alter vtest dc=0
foreach plate 0.25 1.25
  foreach input 0.40 1.10
    alter vout dc=$plate
    alter vcol dc=$input
    alter vtbus dc=$input
    op
    let off_col = 1000
    let off_tbus = 1000
    let off_col = v(xdut.sel_col)
    let off_tbus = v(xdut.sel_tbus)
    if (off_col > 0.05 * supply) | (off_tbus > 0.05 * supply)
      echo input_mux: a path is on with PH1D low
      let failed = 1
    end
    let leak = -1
    let leak_col = abs(i(vcol)) * 1e12
    let leak_tbus = abs(i(vtbus)) * 1e12
    let leak = (leak_col gt leak_tbus) * leak_col + (leak_col le leak_tbus) * leak_tbus
    if leak < 0
      echo input_mux: leakage not read
      let failed = 1
    end
    if leak > leak_idle
      let leak_idle = leak
    end
  end
end

* ----------------------------------------------------------------------------
* On-resistance from 0.40 to 1.10 V
* ----------------------------------------------------------------------------
* COL and TBUS sit 0.5 mV above LEVEL and OUT 0.5 mV below it.
alter vsample dc=$&supply
alter vcol dc=0.5m
alter vtbus dc=0.5m
alter vout dc=-0.5m

foreach mode 0 1
  if $mode = 0
    alter vtest dc=0
  else
    alter vtest dc=$&supply
  end
  dc vlevel 0.40 1.10 0.01
  let current = 0
  if $mode = 0
    let current = -i(vcol)
  else
    let current = -i(vtbus)
  end
  if vecmin(current) <= 0
    echo input_mux: no current through the selected path
    let failed = 1
  end
  let ron = 1e-3 / (current + (current le 0)) / 1000
  let ron_peak = vecmax(ron)
  let ron_mid = vecmax(ron * (abs(v(level) - 0.75) lt 0.001))
  if $mode = 0
    let ron_col = ron_peak
    let ron_col_mid = ron_mid
  else
    let ron_tbus = ron_peak
    let ron_tbus_mid = ron_mid
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if (leak_unselected < 0) | (leak_idle < 0) | (ron_col_mid <= 0) | (ron_tbus_mid <= 0)
  echo input_mux: a reading is missing
  let failed = 1
end

if failed = 0
  let leak_worst = (leak_unselected gt leak_idle) * leak_unselected + (leak_unselected le leak_idle) * leak_idle
  let ron_mid_worst = (ron_col_mid gt ron_tbus_mid) * ron_col_mid + (ron_col_mid le ron_tbus_mid) * ron_tbus_mid
  let ron_worst = (ron_col gt ron_tbus) * ron_col + (ron_col le ron_tbus) * ron_tbus
  echo leak_pa = $&leak_worst
  echo leak_unselected_pa = $&leak_unselected
  echo leak_idle_pa = $&leak_idle
  echo ron_kohm = $&ron_worst
  echo ron_mid_kohm = $&ron_mid_worst
  echo ron_col_kohm = $&ron_col
  echo ron_tbus_kohm = $&ron_tbus
else
  echo input_mux: no figure printed
end
.endc

.end
