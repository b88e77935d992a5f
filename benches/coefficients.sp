* Loop coefficients a1, a2 and c from integrator steps
* ============================================================================
* coefficients.sp  Loop coefficients a1, a2 and c from integrator steps
* ============================================================================

* Both integrators are reset in cycles 1 and 2 and then step, with the input
* high in cycles 3 to 8 and low from cycle 9, and d = +1 and -1. Each step is
* read in the ph1 that follows it. Sums and differences of the four steps of
* cycles 4, 6, 9 and 11 separate the input path from the DAC and cancel
* offset and charge injection:
*   dv1 = a1 (COL - VREF(d))         dv2 = a2 (IN - VCMO) - d k2 (VREFH - VREFL)
* and the loop coefficient is c = 2 k2 / (a1 a2), 5/2 by design. Every input
* is read where its switch opens, COL and IN - VCMO when PH1D falls and the
* references just before PH2 falls, so the sums use the levels that were
* sampled and not the sources' nominal values.
*
* A read step starts and ends at the same input and the same d, and the
* cycles between them carry the changes. The bottom plates of Cs1 and Cd2
* also couple to their summing nodes directly (1.3 and 1.1 fF in the
* extracted layouts). Such a path keeps no charge over a cycle whose plate
* returns to its level, but adds a step to any cycle whose input or d
* changes, which the loop sums to the difference of the first and last
* levels of a conversion. Inside a read step it moved a1 and a1_dac apart
* by 0.4 % and k2 by 2 %.
*
* The two halves share nothing but the models. Each has its own supply,
* references, bias, clock generator, decision lines and reset, so that one
* integrator's netlist cannot move the other's reading through a common node.

.include spice/integrator1.spice
.include spice/integrator2.spice

.param tclk    = 100n
.param tedge   = 1n
.param tdecide = 10n
.param in_high = 0.95
.param in_low  = 0.55
.param dv_high = 0.10
.param dv_low  = -0.10

* The default reltol of 1e-3 let each step err by up to 1 mV, and the error
* followed the time steps of the whole deck. A change to integrator1, or
* only to the order of the lines, moved a2 by up to 2.7 % and the two
* readings of a1 apart by up to 2.5 %. Readings agree within 0.03 % from
* 1e-4 down to 1e-5.
.options reltol=1e-4

* ============================================================================
* Half 1: integrator 1 with integrator 2 and the comparator as its load
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, references and bias
* ----------------------------------------------------------------------------
vsupply_1  supply_1 0 {vdd}
rsupply_1  supply_1 VDD_1 0.5

vrefh_1    refh_1 0 1.25
rrefh_1    refh_1 VREFH_1 50
vrefl_1    refl_1 0 0.25
rrefl_1    refl_1 VREFL_1 50
vcmi_1     cmi_1 0 0.35
rcmi_1     cmi_1 VCMI_1 50
vcmo_1     cmo_1 0 0.85
rcmo_1     cmo_1 VCMO_1 50

ibias_1    VDD_1 IBIAS_1 10u
rbias_1    VDD_1 IBIAS_1 100meg
xbias_1    IBIAS_1 IB1 IB2 VDD_1 0 bias

* ----------------------------------------------------------------------------
* Clock and control
* ----------------------------------------------------------------------------
* CLK rises at every whole multiple of tclk, and ph1 is its high half. RST
* stands for the logic's output cell, high over cycles 1 and 2. D is +1 in
* cycles 3 to 5 and 9 to 10 and -1 in 6 to 8 and 11 to 12. It changes
* tdecide after the rising CLK edge, after PH1 has risen at every corner as
* the comparator's decision does, and holds through ph2. Cycle 3 only moves
* each output off its reset level, which is still settling when the first
* step would be read. The held levels stay within 0.59 to 1.12 V.
vclk_1     clk_1 0 PULSE(0 {vdd} {tclk} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk_1     clk_1 CLK_1 50
xclock_1   CLK_1 PH1_1 PH1B_1 PH1D_1 PH1DB_1 PH2_1 PH2B_1 PH2D_1 PH2DB_1 VDD_1 0 clockgen

vrst_1     RST_1 0 PWL(0 {vdd} {3*tclk} {vdd} {3*tclk + tedge} 0)
vrstb_1    RSTB_1 0 PWL(0 0 {3*tclk} 0 {3*tclk + tedge} {vdd})
vd_1       D_1 0 PWL(0 {vdd}
+  {6*tclk + tdecide} {vdd} {6*tclk + tdecide + tedge} 0
+  {9*tclk + tdecide} 0     {9*tclk + tdecide + tedge} {vdd}
+  {11*tclk + tdecide} {vdd} {11*tclk + tdecide + tedge} 0)
vdb_1      DB_1 0 PWL(0 0
+  {6*tclk + tdecide} 0     {6*tclk + tdecide + tedge} {vdd}
+  {9*tclk + tdecide} {vdd} {9*tclk + tdecide + tedge} 0
+  {11*tclk + tdecide} 0     {11*tclk + tdecide + tedge} {vdd})
vforce_1   FORCE_1 0 0

* wiring estimates of the channel
cw_ph1_1   PH1_1  0 30f
cw_ph1d_1  PH1D_1 0 30f
cw_ph2_1   PH2_1  0 30f
cw_ph2d_1  PH2D_1 0 30f
cw_d_1     D_1    0 30f
cw_db_1    DB_1   0 30f
cw_rst_1   RST_1  0 30f
cw_rstb_1  RSTB_1 0 30f

* ----------------------------------------------------------------------------
* Integrators
* ----------------------------------------------------------------------------
* COL moves in the ph2 of cycle 8 while the input switch is open.
vcol_src   col_src 0 PWL(0 {in_high} {8.7*tclk} {in_high} {8.7*tclk + 10n} {in_low})
rcol       col_src COL 1k
ccol       COL 0 2p
vtbus      TBUS 0 0.45
vtsel      TSEL 0 0

xint1      COL TBUS TSEL VREFH_1 VREFL_1 VCMI_1 VCMO_1 V1 SUM1 SUM1
+          PH1_1 PH1D_1 PH2_1 PH2D_1 D_1 DB_1 RST_1 RSTB_1 IB1 VDD_1 0 integrator1
xload2     V1 VREFH_1 VREFL_1 VCMI_1 VCMO_1 V2LOAD SUM2LOAD SUM2LOAD
+          PH1_1 PH1D_1 PH2_1 PH2D_1 D_1 DB_1 RST_1 RSTB_1 IB2 VDD_1 0 integrator2
xcompload  V2LOAD VCMO_1 PH1_1 FORCE_1 QLOAD QBLOAD VDD_1 0 comparator
cw_v1      V1 0 15f
cw_v2load  V2LOAD 0 10f

* ============================================================================
* Half 2: integrator 2 driven from the bench, with the comparator as its load
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, references and bias
* ----------------------------------------------------------------------------
vsupply_2  supply_2 0 {vdd}
rsupply_2  supply_2 VDD_2 0.5

vrefh_2    refh_2 0 1.25
rrefh_2    refh_2 VREFH_2 50
vrefl_2    refl_2 0 0.25
rrefl_2    refl_2 VREFL_2 50
vcmi_2     cmi_2 0 0.35
rcmi_2     cmi_2 VCMI_2 50
vcmo_2     cmo_2 0 0.85
rcmo_2     cmo_2 VCMO_2 50

* IB1 of this cell is unused and sinks through 100 kOhm, so that both bias
* cells draw what they do in the channel.
ibias_2    VDD_2 IBIAS_2 10u
rbias_2    VDD_2 IBIAS_2 100meg
xbias_2    IBIAS_2 IB1SPARE IB2B VDD_2 0 bias
rspare     IB1SPARE VDD_2 100k

* ----------------------------------------------------------------------------
* Clock and control
* ----------------------------------------------------------------------------
* The same waveforms as half 1. Only integrator 2 and the comparator load
* these phases, which moved a2 by less than 0.02 % against a copy of
* integrator1 added as a load.
vclk_2     clk_2 0 PULSE(0 {vdd} {tclk} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk_2     clk_2 CLK_2 50
xclock_2   CLK_2 PH1_2 PH1B_2 PH1D_2 PH1DB_2 PH2_2 PH2B_2 PH2D_2 PH2DB_2 VDD_2 0 clockgen

vrst_2     RST_2 0 PWL(0 {vdd} {3*tclk} {vdd} {3*tclk + tedge} 0)
vrstb_2    RSTB_2 0 PWL(0 0 {3*tclk} 0 {3*tclk + tedge} {vdd})
vd_2       D_2 0 PWL(0 {vdd}
+  {6*tclk + tdecide} {vdd} {6*tclk + tdecide + tedge} 0
+  {9*tclk + tdecide} 0     {9*tclk + tdecide + tedge} {vdd}
+  {11*tclk + tdecide} {vdd} {11*tclk + tdecide + tedge} 0)
vdb_2      DB_2 0 PWL(0 0
+  {6*tclk + tdecide} 0     {6*tclk + tdecide + tedge} {vdd}
+  {9*tclk + tdecide} {vdd} {9*tclk + tdecide + tedge} 0
+  {11*tclk + tdecide} 0     {11*tclk + tdecide + tedge} {vdd})
vforce_2   FORCE_2 0 0

* wiring estimates of the channel
cw_ph1_2   PH1_2  0 30f
cw_ph1d_2  PH1D_2 0 30f
cw_ph2_2   PH2_2  0 30f
cw_ph2d_2  PH2D_2 0 30f
cw_d_2     D_2    0 30f
cw_db_2    DB_2   0 30f
cw_rst_2   RST_2  0 30f
cw_rstb_2  RSTB_2 0 30f

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------
* IN - VCMO follows COL's pattern, from its own VCMO.
vin_src    in_src VCMO_2 PWL(0 {dv_high} {8.7*tclk} {dv_high} {8.7*tclk + 10n} {dv_low})
rin        in_src IN 50

xint2      IN VREFH_2 VREFL_2 VCMI_2 VCMO_2 V2 SUM2 SUM2
+          PH1_2 PH1D_2 PH2_2 PH2D_2 D_2 DB_2 RST_2 RSTB_2 IB2B VDD_2 0 integrator2
xcomp      V2 VCMO_2 PH1_2 FORCE_2 DQ DQB VDD_2 0 comparator
cw_v2      V2 0 10f

* ============================================================================
* Analysis
* ============================================================================
.csparam tclk_cs = {tclk}
.csparam vdd_cs  = {vdd}

.control
set num_threads=1
save v(V1) v(V2) v(COL) v(IN) v(PH1D_1) v(PH2_1) v(PH1D_2) v(PH2_2)
+ v(VREFH_1) v(VREFL_1) v(VCMO_1) v(VREFH_2) v(VREFL_2) v(VCMO_2)
let tstop = 13 * tclk_cs
tran 0.2n $&tstop

let failed = 0
let level  = vdd_cs / 2
let upper  = 0.9 * vdd_cs

* ----------------------------------------------------------------------------
* Sampled inputs, cycles 3, 4, 6, 9 and 11
* ----------------------------------------------------------------------------
* COL and IN - VCMO where PH1D falls. VREF(d) and VREFH - VREFL just before
* PH2 falls at the end of the cycle, when the top plates let go; the PH2
* edge itself kicks the references. Element 0 is cycle 3.
let decision    = vector(5)
let sampled_col = vector(5)
let held_ref    = vector(5)
let sampled_in  = vector(5)
let held_span   = vector(5)
let cycles      = vector(5)
let cycles[0]   = 3
let cycles[1]   = 4
let cycles[2]   = 6
let cycles[3]   = 9
let cycles[4]   = 11
let decision[0] = 1
let decision[1] = 1
let decision[2] = -1
let decision[3] = 1
let decision[4] = -1
let k = 0
while k < 5
  let cycle = cycles[k]
  let cycle_start = cycle * tclk_cs
  let cycle_late  = (cycle + 0.75) * tclk_cs
  let open1  = -1
  let open2  = -1
  let close1 = -1
  let close2 = -1
  meas tran open1  when v(PH1D_1)=$&level fall=1 td=$&cycle_start
  meas tran open2  when v(PH1D_2)=$&level fall=1 td=$&cycle_start
  meas tran close1 when v(PH2_1)=$&upper  fall=1 td=$&cycle_late
  meas tran close2 when v(PH2_2)=$&upper  fall=1 td=$&cycle_late
  if (open1 < 0) | (open2 < 0) | (close1 < 0) | (close2 < 0)
    echo coefficients: a switch edge of cycle $&k not found
    let failed = 1
  else
    meas tran col_at_open    find v(COL)     at=$&open1
    meas tran in_at_open     find v(IN)      at=$&open2
    meas tran cmo_at_open    find v(VCMO_2)  at=$&open2
    meas tran refh_at_close  find v(VREFH_1) at=$&close1
    meas tran refl_at_close  find v(VREFL_1) at=$&close1
    meas tran refh2_at_close find v(VREFH_2) at=$&close2
    meas tran refl2_at_close find v(VREFL_2) at=$&close2
    let sampled_col[k] = col_at_open
    let sampled_in[k]  = in_at_open - cmo_at_open
    let held_ref[k]    = (decision[k] gt 0) * refh_at_close + (decision[k] lt 0) * refl_at_close
    let held_span[k]   = refh2_at_close - refl2_at_close
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Steps, cycles 4, 6, 9 and 11
* ----------------------------------------------------------------------------
* Levels read late in ph1, before and after each step
let steps1 = vector(4)
let steps2 = vector(4)
let k = 0
while k < 4
  let cycle  = cycles[k + 1]
  let before = (cycle + 0.4) * tclk_cs
  let after  = (cycle + 1.4) * tclk_cs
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

* ----------------------------------------------------------------------------
* Coefficients
* ----------------------------------------------------------------------------
* Step k of integrator 1 is a1 (COL - mid) - a1_dac (VREF(d) - mid) + offset1,
* and of integrator 2 a2 (IN - VCMO) - d k2 span + offset2. The sum of the high
* pair less the low pair holds the input, the differences within each pair
* hold the DAC, and the small cross terms of sampled levels that are not
* exactly equal are solved with them.
let s1  = steps1
let s2  = steps2
let cs  = sampled_col[1,4]
let rs  = held_ref[1,4]
let ins = sampled_in[1,4]
let qs  = held_span[1,4]
let ds  = decision[1,4]

let sum1  = (s1[0] + s1[1]) - (s1[2] + s1[3])
let dif1  = (s1[1] - s1[0]) + (s1[3] - s1[2])
let x1    = (cs[0] + cs[1]) - (cs[2] + cs[3])
let u1    = (cs[1] - cs[0]) + (cs[3] - cs[2])
let y1    = (rs[0] + rs[1]) - (rs[2] + rs[3])
let w1    = (rs[1] - rs[0]) + (rs[3] - rs[2])
let det1  = y1 * u1 - x1 * w1
let a1     = (y1 * dif1 - w1 * sum1) / det1
let a1_dac = (x1 * dif1 - u1 * sum1) / det1

let sum2  = (s2[0] + s2[1]) - (s2[2] + s2[3])
let dif2  = (s2[1] - s2[0]) + (s2[3] - s2[2])
let x2    = (ins[0] + ins[1]) - (ins[2] + ins[3])
let u2    = (ins[1] - ins[0]) + (ins[3] - ins[2])
let y2    = (ds[0] * qs[0] + ds[1] * qs[1]) - (ds[2] * qs[2] + ds[3] * qs[3])
let w2    = (ds[1] * qs[1] - ds[0] * qs[0]) + (ds[3] * qs[3] - ds[2] * qs[2])
let det2  = y2 * u2 - x2 * w2
let a2    = (y2 * dif2 - w2 * sum2) / det2
let k2    = (x2 * dif2 - u2 * sum2) / det2

let span   = ((rs[0] - rs[1]) + (rs[2] - rs[3])) / 2
let span_2 = mean(qs)
if (abs(span - 1) > 0.01) | (abs(span_2 - 1) > 0.01)
  echo coefficients: reference span off 1 V
  let failed = 1
end

let c           = 2 * k2 / (a1_dac * a2)
let c_error     = 100 * (c / 2.5 - 1)
let a1_mismatch = 100 * (a1 / a1_dac - 1)

* Offsets for the model, which takes each step as measured from the
* reference mid-point
let mid     = mean(rs)
let offset1 = mean(s1) - a1 * (mean(cs) - mid)
let offset2 = mean(s2) - a2 * mean(ins) + k2 * mean(ds * qs)

* Levels left by the reset, from the first step of cycle 3, which takes the
* high input and d = +1
let released = 4.4 * tclk_cs
let window_start = 4 * tclk_cs
let window_end   = 12 * tclk_cs
meas tran start1 find v(V1) at=$&released
meas tran start2 find v(V2) at=$&released
meas tran cmo1 avg v(VCMO_1) from=$&window_start to=$&window_end
meas tran cmo2 avg v(VCMO_2) from=$&window_start to=$&window_end
let reset1 = start1 - cmo1 - (a1 * (sampled_col[0] - mid) - a1_dac * (held_ref[0] - mid) + offset1)
let reset2 = start2 - cmo2 - (a2 * sampled_in[0] - decision[0] * k2 * held_span[0] + offset2)

* The check uses the measured ratios, so that a wrong capacitor reads as a
* wrong coefficient and not as a failed reset.
if (abs(reset1) > 0.05) | (abs(reset2) > 0.05)
  echo coefficients: an integrator did not reset to VCMO
  let failed = 1
end

if failed = 0
  echo a1 = $&a1
  echo a1_dac = $&a1_dac
  echo a1_mismatch_pct = $&a1_mismatch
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
