* Output swing of the integrator OTAs
* ============================================================================
* ota_swing.sp  Output levels where each OTA's gain collapses
* ============================================================================

* A bench servo with a gain of 100 drives the non-inverting input through
* 1 GH so that the output follows a target level, swept in 5 mV steps as in
* the gain bench. The gain at each step is the output step over the input
* step, so the offset drops out. The swing is the range of output levels
* over which the gain stays above 100 (40 dB), beyond which the integrator
* output clips.

.param cwire = 20f

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
VSUP   vsup   0      {vdd}
RSUP   vsup   vdd    1
VCMIS  vcmis  0      0.35
RCMI   vcmis  vcmi   50

IREF   0 ibias 10u
RREF   ibias 0 20Meg

xbias  ibias ib1 ib2 vdd 0 bias

* ----------------------------------------------------------------------------
* OTA1 and OTA2
* ----------------------------------------------------------------------------
VTARGET target 0 0.85

xota1  inp_ota1 vcmi out_ota1 ib1 vdd 0 ota
eservo_ota1 servo_ota1 0 vol='v(vcmi) + 100 * (v(target) - v(out_ota1))'
lservo_ota1 servo_ota1 inp_ota1 1G
cwo_ota1    out_ota1 0 {cwire}

xota2  inp_ota2 vcmi out_ota2 ib2 vdd 0 ota
eservo_ota2 servo_ota2 0 vol='v(vcmi) + 100 * (v(target) - v(out_ota2))'
lservo_ota2 servo_ota2 inp_ota2 1G
cwo_ota2    out_ota2 0 {cwire}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(out_ota1) v(out_ota2) v(inp_ota1) v(inp_ota2) v(vcmi) v(target)
dc vtarget 0.05 1.95 0.005

* Only steps where the output still follows its target count, so a swing
* that ends in the sweep must show a step off the target above and below.
let failed = 0
foreach ota ota1 ota2
  let out = v(out_{$ota})
  let input = v(inp_{$ota}) - v(vcmi)
  let goal = v(target)
  let points = length(out)
  let level_high = -1
  let level_low = 10
  let i = 1
  while i < points
    let step_out = out[i] - out[i - 1]
    let step_in = input[i] - input[i - 1]
    if (abs(out[i] - goal[i]) < 0.005) & (abs(step_in) > 0) & (abs(step_out) >= 100 * abs(step_in))
      let middle = (out[i] + out[i - 1]) / 2
      if middle > level_high
        let level_high = middle
      end
      if middle < level_low
        let level_low = middle
      end
    end
    let i = i + 1
  end
  if (level_high < 0.85) | (level_low > 0.85)
    echo ota_swing: $ota swing not found within the sweep
    let failed = 1
  end
  let high_{$ota} = level_high
  let low_{$ota} = level_low
end

if failed = 0
  echo swing_high_ota1_v = $&high_ota1
  echo swing_low_ota1_v = $&low_ota1
  echo swing_high_ota2_v = $&high_ota2
  echo swing_low_ota2_v = $&low_ota2
else
  echo ota_swing: no swing printed
end
.endc

.end
