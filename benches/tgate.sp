* On-resistance bench of the transmission gate
* ============================================================================
* tgate.sp  On-resistance of the switch over its signal range
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
vsupply    vdd    0      {vdd}
venable    en     0      {vdd}

* ----------------------------------------------------------------------------
* Switch under test
* ----------------------------------------------------------------------------
* Both ends follow LEVEL 1 mV apart, so the pass devices see the source and
* body voltages of the level they carry.
vlevel     level  0      0.75
vhigh      a      level  0.5m
vlow       level  b      0.5m

xdut       a b en vdd 0 tgate

.control
set num_threads=1
save none
save v(level) v(xdut.en_b) vhigh#branch

* A failed let keeps the old value without a word, so every reading starts
* from a value that fails.
let failed = 0
let supply = @vsupply[dc]
let ron_mid = 1e9
let ron_peak = 1e9
let ron_peak_level = -1

* ----------------------------------------------------------------------------
* Operating point at 0.75 V
* ----------------------------------------------------------------------------
op
let enable_low = 1000
let enable_low = v(xdut.en_b)
if enable_low > 0.05 * supply
  echo tgate: EN_B not driven low
  let failed = 1
end
let current = 0
let current = -i(vhigh)
if current <= 0
  echo tgate: no current through the switch at 0.75 V
  let failed = 1
else
  let ron_mid = 1e-3 / current / 1000
end

* ----------------------------------------------------------------------------
* Sweep from 0.25 to 1.25 V
* ----------------------------------------------------------------------------
dc vlevel 0.25 1.25 0.01
let current = -i(vhigh)
if vecmin(current) <= 0
  echo tgate: no current through the switch in the sweep
  let failed = 1
end
let ron = 1e-3 / (current + (current le 0)) / 1000
let ron_peak = vecmax(ron)
let ron_peak_level = vecmax(v(level) * (ron ge ron_peak))

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if failed = 0
  echo ron_kohm = $&ron_peak
  echo ron_mid_kohm = $&ron_mid
  echo ron_peak_v = $&ron_peak_level
else
  echo tgate: no on-resistance printed
end
.endc

.end
