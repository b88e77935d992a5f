* Loop coefficients a1, a2 and c from integrator steps
* ============================================================================
* coefficients.sp  Loop coefficients a1, a2 and c from integrator steps
* ============================================================================

* Both integrators are reset in cycles 1 and 2 and then step five times, with
* the input high and low and d = +1 and -1. Each step is read in the ph1
* that follows it. Sums and differences of the four steps separate the input
* path from the DAC and cancel offset and charge injection:
*   dv1 = a1 (COL - VREF(d))         dv2 = a2 (IN - VCMO) - d k2 (VREFH - VREFL)
* and the loop coefficient is c = 2 k2 / (a1 a2), 5/2 by design.

.include spice/integrator1.spice
.include spice/integrator2.spice

.param tclk    = 100n
.param tedge   = 1n
.param in_high = 0.95
.param in_low  = 0.55
.param dv_high = 0.10
.param dv_low  = -0.10

* ----------------------------------------------------------------------------
* Supply, references and bias
* ----------------------------------------------------------------------------
vsupply    supply 0 {vdd}
rsupply    supply VDD 0.5

vrefh_src  refh_src 0 1.25
rrefh      refh_src VREFH 50
vrefl_src  refl_src 0 0.25
rrefl      refl_src VREFL 50
vcmi_src   cmi_src 0 0.35
rcmi       cmi_src VCMI 50
vcmo_src   cmo_src 0 0.85
rcmo       cmo_src VCMO 50

ibias_src  VDD IBIAS 10u
rbias_src  VDD IBIAS 100meg
xbias      IBIAS IB1 IB2 VDD 0 bias

* ----------------------------------------------------------------------------
* Clock and control
* ----------------------------------------------------------------------------
* CLK rises at every whole multiple of tclk, and ph1 is its high half. RST
* stands for the logic's output cell, high over cycles 1 and 2. D changes
* 2 ns after each CLK edge, ahead of ph1, and holds through ph2. Cycle 3
* only moves each output off its reset level, which is still settling when
* the first step would be read, and the four steps are cycles 4 to 7.
vclk_src   clk_src 0 PULSE(0 {vdd} {tclk} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk       clk_src CLK 50
xclock     CLK PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB VDD 0 clockgen

vrst       RST 0 PWL(0 {vdd} {3*tclk} {vdd} {3*tclk + tedge} 0)
vrstb      RSTB 0 PWL(0 0 {3*tclk} 0 {3*tclk + tedge} {vdd})
vd         D 0 PWL(0 {vdd}
+  {3*tclk + 2n} {vdd} {3*tclk + 2n + tedge} 0
+  {4*tclk + 2n} 0     {4*tclk + 2n + tedge} {vdd}
+  {5*tclk + 2n} {vdd} {5*tclk + 2n + tedge} 0
+  {6*tclk + 2n} 0     {6*tclk + 2n + tedge} {vdd}
+  {7*tclk + 2n} {vdd} {7*tclk + 2n + tedge} 0)
vdb        DB 0 PWL(0 0
+  {3*tclk + 2n} 0     {3*tclk + 2n + tedge} {vdd}
+  {4*tclk + 2n} {vdd} {4*tclk + 2n + tedge} 0
+  {5*tclk + 2n} 0     {5*tclk + 2n + tedge} {vdd}
+  {6*tclk + 2n} {vdd} {6*tclk + 2n + tedge} 0
+  {7*tclk + 2n} 0     {7*tclk + 2n + tedge} {vdd})
vforce     FORCE 0 0

* ----------------------------------------------------------------------------
* Integrator 1 with integrator 2 as its load
* ----------------------------------------------------------------------------
* COL is low in cycle 3, high in cycles 4 and 5 and low in 6 and 7, and
* moves in ph2 while the input switch is open.
vcol_src   col_src 0 PWL(0 {in_low} {3.7*tclk} {in_low} {3.7*tclk + 10n} {in_high}
+          {5.7*tclk} {in_high} {5.7*tclk + 10n} {in_low})
rcol       col_src COL 1k
ccol       COL 0 2p
vtbus      TBUS 0 0.45
vtsel      TSEL 0 0

xint1      COL TBUS TSEL VREFH VREFL VCMI VCMO V1 SUM1 SUM1
+          PH1 PH1D PH2 PH2D D DB RST RSTB IB1 VDD 0 integrator1
xload2     V1 VREFH VREFL VCMI VCMO V2LOAD SUM2LOAD SUM2LOAD
+          PH1 PH1D PH2 PH2D D DB RST RSTB IB2 VDD 0 integrator2
cw_v1      V1 0 15f

* ----------------------------------------------------------------------------
* Integrator 2 driven from the bench, with the comparator as its load
* ----------------------------------------------------------------------------
* A second bias cell feeds it, so that both OTA2 copies draw what they do in
* the channel.
xbias2     IBIAS2 IB1SPARE IB2B VDD 0 bias
ibias2_src VDD IBIAS2 10u
rbias2_src VDD IBIAS2 100meg
rspare     IB1SPARE VDD 100k

vin_src    in_src VCMO PWL(0 {dv_low} {3.7*tclk} {dv_low} {3.7*tclk + 10n} {dv_high}
+          {5.7*tclk} {dv_high} {5.7*tclk + 10n} {dv_low})
rin        in_src IN 50
xint2      IN VREFH VREFL VCMI VCMO V2 SUM2 SUM2
+          PH1 PH1D PH2 PH2D D DB RST RSTB IB2B VDD 0 integrator2
cw_v2      V2 0 10f
xcomp      V2 VCMO PH1 FORCE DQ DQB VDD 0 comparator

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.csparam tclk_cs = {tclk}
.csparam high_cs = {in_high}
.csparam low_cs  = {in_low}
.csparam dvh_cs  = {dv_high}
.csparam dvl_cs  = {dv_low}

.control
set num_threads=1
save v(V1) v(V2) v(VREFH) v(VREFL) v(COL) v(IN) v(VCMO)
let tstop = 9 * tclk_cs
tran 0.2n $&tstop

* Levels read late in ph1, before and after each step
let failed = 0
let steps1 = vector(4)
let steps2 = vector(4)
let k = 0
while k < 4
  let before = (4 + k + 0.4) * tclk_cs
  let after  = (5 + k + 0.4) * tclk_cs
  let v1_before = -10
  let v1_after  = 10
  let v2_before = -10
  let v2_after  = 10
  meas tran v1_before find v(V1) at=$&before
  meas tran v1_after  find v(V1) at=$&after
  meas tran v2_before find v(V2) at=$&before
  meas tran v2_after  find v(V2) at=$&after
  let steps1[k] = v1_after - v1_before
  let steps2[k] = v2_after - v2_before
  if (abs(steps1[k]) > 0.5) | (abs(steps2[k]) > 0.5)
    echo coefficients: step $&k not read
    let failed = 1
  end
  let k = k + 1
end

let window_start = 4 * tclk_cs
let window_end   = 8 * tclk_cs
meas tran refh avg v(VREFH) from=$&window_start to=$&window_end
meas tran refl avg v(VREFL) from=$&window_start to=$&window_end
let span = refh - refl
if abs(span - 1) > 0.01
  echo coefficients: reference span off 1 V
  let failed = 1
end

let released = 4.4 * tclk_cs
meas tran start1 find v(V1) at=$&released
meas tran start2 find v(V2) at=$&released

let a1     = ((steps1[0] + steps1[1]) - (steps1[2] + steps1[3])) / (2 * (high_cs - low_cs))
let a1_dac = ((steps1[1] - steps1[0]) + (steps1[3] - steps1[2])) / (2 * span)
let a2     = ((steps2[0] + steps2[1]) - (steps2[2] + steps2[3])) / (2 * (dvh_cs - dvl_cs))
let k2     = ((steps2[1] - steps2[0]) + (steps2[3] - steps2[2])) / (4 * span)
let c      = 2 * k2 / (a1_dac * a2)
let c_error = 100 * (c / 2.5 - 1)

* Offsets for the model. The inputs and decisions of the four steps average
* to the reference mid-point and to zero, so each mean step is the offset
* that every transfer adds.
let offset1 = (steps1[0] + steps1[1] + steps1[2] + steps1[3]) / 4
let offset2 = (steps2[0] + steps2[1] + steps2[2] + steps2[3]) / 4

* Levels left by the reset, from the first step of cycle 3, which takes the
* low input and d = -1
meas tran cmo avg v(VCMO) from=$&window_start to=$&window_end
let mid    = (refh + refl) / 2
let reset1 = start1 - cmo - (a1 * (low_cs - mid) - a1_dac * (refl - mid) + offset1)
let reset2 = start2 - cmo - (a2 * dvl_cs + k2 * span + offset2)

* The check uses the measured ratios, so that a wrong capacitor reads as a
* wrong coefficient and not as a failed reset.
if (abs(reset1) > 0.05) | (abs(reset2) > 0.05)
  echo coefficients: an integrator did not reset to VCMO
  let failed = 1
end

if failed = 0
  echo a1 = $&a1
  echo a1_dac = $&a1_dac
  echo a2 = $&a2
  echo cd2_ratio = $&k2
  echo c = $&c
  echo c_error_pct = $&c_error
  echo offset1_v = $&offset1
  echo offset2_v = $&offset2
  echo reset1_v = $&reset1
  echo reset2_v = $&reset2
  echo span_v = $&span
else
  echo coefficients: no coefficient printed
end
.endc

.end
