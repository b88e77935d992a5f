* Open-loop gain bench of the integrator OTAs
* ============================================================================
* ota_gain.sp  Least DC gain of OTA1 and OTA2 over the output swing
* ============================================================================

* A bench servo with a gain of 100 drives INP through 1 GH so that OUT sits at
* the target level, and a 1 F capacitor couples the AC stimulus onto INP. At
* 1 Hz the inductor is open and the capacitor a short, so the ratio of v(out)
* to the input difference is the DC gain at that level, with the OTA's own
* offset already nulled. gain_db covers 0.9 V of swing, 0.40 to 1.30 V, and
* gain_loop_db the 0.50 to 1.20 V that the integrator outputs use in the
* channel, offsets included.

.param cwire = 20f

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------

VSUP   vsup   0      {vdd}
RSUP   vsup   vdd    1
VCMIS  vcmis  0      0.35
RCMI   vcmis  vcmi   50
VTARGET target 0     {target_level}

IREF   0 ibias 10u
RREF   ibias 0 20Meg

xbias  ibias ib1 ib2 vdd 0 bias

* ----------------------------------------------------------------------------
* OTA1 and OTA2
* ----------------------------------------------------------------------------

vsupply_ota1 vdd vdd_ota1 0
xota1  inp_ota1 vcmi out_ota1 ib1 vdd_ota1 0 ota
eservo_ota1 servo_ota1 0 vol='v(vcmi) + 100 * (v(target) - v(out_ota1))'
lservo_ota1 servo_ota1 inp_ota1 1G
cac_ota1    inp_ota1 ac_ota1 1
vac_ota1    ac_ota1 vcmi dc 0 ac 1
cwo_ota1    out_ota1 0 {cwire}

vsupply_ota2 vdd vdd_ota2 0
xota2  inp_ota2 vcmi out_ota2 ib2 vdd_ota2 0 ota
eservo_ota2 servo_ota2 0 vol='v(vcmi) + 100 * (v(target) - v(out_ota2))'
lservo_ota2 servo_ota2 inp_ota2 1G
cac_ota2    inp_ota2 ac_ota2 1
vac_ota2    ac_ota2 vcmi dc 0 ac 1
cwo_ota2    out_ota2 0 {cwire}

* Each level starts its operating point from its own target, because at
* ff, 1.60 V a start at 0.85 V failed to converge at 0.40 V in one sample.
.param target_level = 0.85
.nodeset v(out_ota1)={target_level} v(out_ota2)={target_level}
+        v(inp_ota1)=0.35 v(inp_ota2)=0.35

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
set otas = ( ota1 ota2 )
save none
save v(vcmi)
foreach ota $otas
  save v(out_{$ota}) v(inp_{$ota}) vsupply_{$ota}#branch
end

* Gain over the output swing
* The operating point of each level is checked first, because the AC plot
* holds only small-signal values.
let failed = 0
let gain_least = 1000
let gain_ota1 = 1000
let gain_ota2 = 1000
let gain_loop = 1000
let loop_ota1 = 1000
let loop_ota2 = 1000
foreach level 0.40 0.50 0.60 0.70 0.80 0.85 0.90 1.00 1.10 1.20 1.30
  alterparam target_level = $level
  reset
  op
  foreach ota $otas
    let level_out = v(out_{$ota})
    if abs(level_out - $level) > 0.005
      echo ota_gain: $ota output missed $level V
      let failed = 1
    end
  end
  ac lin 1 1 1
  foreach ota $otas
    let gain_point = -1000
    let gain_point = db(v(out_{$ota}) / (v(inp_{$ota}) - v(vcmi)))
    if (gain_point < -900) | (gain_point > 120)
      echo ota_gain: $ota gain not measured at $level V
      let failed = 1
    end
    let gain_before = gain_{$ota}
    if gain_point < gain_before
      let gain_{$ota} = gain_point
    end
    if gain_point < gain_least
      let gain_least = gain_point
    end
    if ($level >= 0.495) & ($level <= 1.205) & (gain_point < gain_loop)
      let gain_loop = gain_point
    end
    let loop_before = loop_{$ota}
    if ($level >= 0.495) & ($level <= 1.205) & (gain_point < loop_before)
      let loop_{$ota} = gain_point
    end
  end
end

* Headroom and current at mid output
* A failed let keeps the old value without a word, so every reading starts
* from a value that fails.
alterparam target_level = 0.85
reset
op
foreach ota $otas
  let level_out = v(out_{$ota})
  if abs(level_out - 0.85) > 0.005
    echo ota_gain: $ota output missed 0.85 V
    let failed = 1
  end
end
let pair_least = 1000
let tail_least = 1000
let current_most = 0
foreach ota $otas
  foreach device xm1 xm2
    let vsd = -1
    let vsd_sat = -1
    let vsd = abs(@m.x{$ota}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds])
    let vsd_sat = abs(@m.x{$ota}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if (vsd < 0) | (vsd_sat < 0)
      echo ota_gain: $ota $device not read
      let failed = 1
    end
    if vsd - vsd_sat < pair_least
      let pair_least = vsd - vsd_sat
    end
  end
  let vsd = -1
  let vsd_sat = -1
  let vsd = abs(@m.x{$ota}.xm5.msky130_fd_pr__pfet_01v8_lvt[vds])
  let vsd_sat = abs(@m.x{$ota}.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if (vsd < 0) | (vsd_sat < 0)
    echo ota_gain: $ota xm5 not read
    let failed = 1
  end
  if vsd - vsd_sat < tail_least
    let tail_least = vsd - vsd_sat
  end
  let current = -1
  let current = 1e6 * i(vsupply_{$ota})
  if current < 0
    echo ota_gain: $ota current not read
    let failed = 1
  end
  let current_{$ota} = current
  if current > current_most
    let current_most = current
  end
end

if failed = 0
  echo gain_db = $&gain_least
  echo gain_ota1_db = $&gain_ota1
  echo gain_ota2_db = $&gain_ota2
  echo gain_loop_db = $&gain_loop
  echo gain_loop_ota1_db = $&loop_ota1
  echo gain_loop_ota2_db = $&loop_ota2
  let pair_mv = 1000 * pair_least
  let tail_mv = 1000 * tail_least
  echo pair_headroom_mv = $&pair_mv
  echo tail_headroom_mv = $&tail_mv
  echo ota_current_ua = $&current_most
  echo ota1_current_ua = $&current_ota1
  echo ota2_current_ua = $&current_ota2
else
  echo ota_gain: no gain printed
end
.endc

.end
