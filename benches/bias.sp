* Current and headroom bench of the bias mirrors
* ============================================================================
* bias.sp  IB1 and IB2 currents and mirror headroom under OTA load
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vsupply    vdd    0      {vdd}
vcmi_src   cmi_src 0     0.35
rcmi       cmi_src vcmi  50

* 10 uA reference with a 100 MOhm source resistance, on a rail of its own
vbias_rail bias_rail 0   {vdd}
ibias_src  bias_rail ibias 10u
rbias_src  bias_rail ibias 100meg

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut       ibias ib1 ib2 vdd 0 bias

* ----------------------------------------------------------------------------
* OTA loads
* ----------------------------------------------------------------------------
* Each output sinks the IB diode of an OTA, which sets its voltage. The OTAs
* sit in their reset loop (OUT on INN, INP at VCMI) and are biased as in the
* channel.
vmeter1    ib1_ota ib1   0
vmeter2    ib2_ota ib2   0
xota1      vcmi out1 out1 ib1_ota vdd 0 ota
xota2      vcmi out2 out2 ib2_ota vdd 0 ota

.nodeset v(out1)=0.35 v(out2)=0.35

.control
set num_threads=1
save none
save v(ibias) v(ib1) v(ib2) v(out1) v(out2) vmeter1#branch vmeter2#branch

* A failed let keeps the old value without a word, so every reading starts
* from a value that fails.
let failed = 0
let supply = @vsupply[dc]

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
foreach ota out1 out2
  let level_out = -1
  let level_out = v({$ota})
  if abs(level_out - 0.35) > 0.02
    echo bias: OTA $ota output missed VCMI
    let failed = 1
  end
end

let current_1 = -1
let current_2 = -1
let current_1 = 1e6 * i(vmeter1)
let current_2 = 1e6 * i(vmeter2)
if (current_1 < 4) | (current_1 > 6) | (current_2 < 4) | (current_2 > 6)
  echo bias: output current not read or not near 5 uA
  let failed = 1
end

let reference_v = -1
let reference_v = v(ibias)
if (reference_v <= 0) | (reference_v >= supply)
  echo bias: IBIAS node outside the supply
  let failed = 1
end
let output_v = 1000
let output_v = v(ib1)
let output_2 = 1000
let output_2 = v(ib2)
if output_2 < output_v
  let output_v = output_2
end
if (output_v <= 0) | (output_v >= supply)
  echo bias: IB pin outside the supply
  let failed = 1
end

* ----------------------------------------------------------------------------
* Headroom, Vds - Vdsat
* ----------------------------------------------------------------------------
foreach device xmc0 xmn0 xmc1 xmn1 xmc2 xmn2
  let vds = -1
  let vdsat = -1
  let vds = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  if (vds < 0) | (vdsat < 0)
    echo bias: $device not read
    let failed = 1
  end
  let margin_{$device} = vds - vdsat
end
let cascode_least = (margin_xmc1 lt margin_xmc2) * margin_xmc1 + (margin_xmc1 ge margin_xmc2) * margin_xmc2
let mirror_least = (margin_xmn1 lt margin_xmn2) * margin_xmn1 + (margin_xmn1 ge margin_xmn2) * margin_xmn2
let reference_least = (margin_xmc0 lt margin_xmn0) * margin_xmc0 + (margin_xmc0 ge margin_xmn0) * margin_xmn0

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if failed = 0
  let current_total = current_1 + current_2
  let cascode_mv = 1000 * cascode_least
  let mirror_mv = 1000 * mirror_least
  let reference_mv = 1000 * reference_least
  echo ib1_ua = $&current_1
  echo ib2_ua = $&current_2
  echo ib_total_ua = $&current_total
  echo cascode_headroom_mv = $&cascode_mv
  echo mirror_headroom_mv = $&mirror_mv
  echo reference_headroom_mv = $&reference_mv
  echo ibias_v = $&reference_v
  echo ib_pin_v = $&output_v
else
  echo bias: no current printed
end
.endc

.end
