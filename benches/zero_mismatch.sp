* Column channel, one row with reset equal to signal
* ============================================================================
* zero_mismatch.sp  Zero reading of digital CDS under mismatch
* ============================================================================

* The pixel is not transferred, so COL holds its reset level through both
* conversions. Each conversion alone carries the offsets of both integrators
* and the comparator, which the difference must remove. The reset
* conversion is read against the ideal linear relation
*   A3 = -(48880 - 43680 u)       u = (V - 0.75 V) / 0.5 V
* from which the ideal loop alone departs by about -1.8 LSB at 1.10 V.

.param first_transfer = 0
.include benches/channel_fixture.spice

.csparam tclk_cs  = {tclk}
.csparam first_cs = {first}
.csparam vdd_cs   = {vdd}

.control
set num_threads=1
save v(COL) v(REF_SPAN) v(A3V) v(VALID_OUT) v(RST)

* ----------------------------------------------------------------------------
* One row
* ----------------------------------------------------------------------------
let base   = first_cs * tclk_cs
let tstop  = base + 144 * tclk_cs
tran 1n $&tstop

let reset_on  = base + 2 * tclk_cs
let reset_off = base + 66 * tclk_cs
let sig_on    = base + 78 * tclk_cs
let sig_off   = base + 142 * tclk_cs
let held      = base + 70 * tclk_cs
let loaded    = base + 142.5 * tclk_cs

meas tran level_reset  avg v(COL)      from=$&reset_on to=$&reset_off
meas tran level_signal avg v(COL)      from=$&sig_on   to=$&sig_off
meas tran ref_mean     avg v(REF_SPAN) from=$&reset_on to=$&sig_off
meas tran reset_mean   avg v(RST)      from=$&reset_on to=$&reset_off
meas tran a3_reset     find v(A3V)       at=$&held
meas tran a3_value     find v(A3V)       at=$&loaded
meas tran valid_level  find v(VALID_OUT) at=$&loaded

* A logic that did not start leaves RST high and VALID low.
let failed = 0
if valid_level < 0.5
  echo zero_mismatch: the row gave no VALID
  let failed = 1
end
if reset_mean > 0.1 * vdd_cs
  echo zero_mismatch: the integrators stayed in reset
  let failed = 1
end

let u_reset = (level_reset - 0.75) / (ref_mean / 2)
let reset_offset = (a3_reset + 48880 - 43680 * u_reset) / 64
let zero = abs(a3_value) / 64
let col_step_mv = 1000 * (level_reset - level_signal)

if failed = 0
  echo reset_v = $&level_reset
  echo col_step_mv = $&col_step_mv
  echo a3_reset = $&a3_reset
  echo reset_offset_lsb = $&reset_offset
  echo a3 = $&a3_value
  echo zero_lsb = $&zero
else
  echo zero_mismatch: no zero reading printed
end
.endc

.end
