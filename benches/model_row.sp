* Channel row at mid-scale for the model agreement
* ============================================================================
* model_row.sp  Channel row at mid-scale for the model agreement
* ============================================================================

.include benches/channel_rig.spice

* ----------------------------------------------------------------------------
* Row
* ----------------------------------------------------------------------------
* One row at 0.375 V, code 512. COL comes from a 1 kOhm source with the 2 pF
* column line and steps from 1.100 to 0.725 V in 200 ns from cycle 67. The
* model converts the COL levels measured here.
.param reset_level  = 1.100
.param signal_level = 0.725
.param tstop        = {(first + 144) * tclk}

vstart     START 0 PWL(0 0
+  {(first - 0.5) * tclk} 0     {(first - 0.5) * tclk + tedge} {vdd}
+  {(first + 0.5) * tclk} {vdd} {(first + 0.5) * tclk + tedge} 0)
vtest      TEST 0 0
vbits      BITS 0 0

vcol_src   col_src 0 PWL(0 {reset_level}
+  {(first + 67) * tclk} {reset_level} {(first + 67) * tclk + 200n} {signal_level})
rcol       col_src COL 1k
ccolumn    COL 0 2p

vtbus      tbus_src 0 0.45
rtbus      tbus_src TBUS 1k
ctbus      TBUS 0 2p

.csparam tclk_cs  = {tclk}
.csparam first_cs = {first}
.csparam tstop_cs = {tstop}

.control
set num_threads=1
save v(COL) v(VREFH) v(VREFL) v(VCMO) v(A3V) v(VALID_OUT)
tran 1n $&tstop_cs

let base      = first_cs * tclk_cs
let reset_on  = base + 2 * tclk_cs
let reset_off = base + 66 * tclk_cs
let sig_on    = base + 78 * tclk_cs
let sig_off   = base + 142 * tclk_cs
let loaded    = base + 142.5 * tclk_cs

* A failed measure keeps no value, so every figure starts from one that fails
let level_reset = -1
let level_signal = -1
let refh = -1
let refl = -1
let cmo = -1
let a3_value = -1e6
let valid_level = -1
meas tran level_reset  avg v(COL)   from=$&reset_on to=$&reset_off
meas tran level_signal avg v(COL)   from=$&sig_on   to=$&sig_off
meas tran refh         avg v(VREFH) from=$&reset_on to=$&sig_off
meas tran refl         avg v(VREFL) from=$&reset_on to=$&sig_off
meas tran cmo          avg v(VCMO)  from=$&reset_on to=$&sig_off
meas tran a3_value     find v(A3V)  at=$&loaded
meas tran valid_level  find v(VALID_OUT) at=$&loaded

echo "row_a3 = $&a3_value"
echo "row_valid = $&valid_level"
echo "row_reset_v = $&level_reset"
echo "row_signal_v = $&level_signal"
echo "row_vrefh_v = $&refh"
echo "row_vrefl_v = $&refl"
echo "row_vcmo_v = $&cmo"
.endc

.end
