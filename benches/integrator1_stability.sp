* Stability bench of OTA1 on integrator1 alone, three loops
* ============================================================================
* integrator1_stability.sp  Return ratio of OTA1 in integrator1
* ============================================================================

* The loops are those of stability.sp for OTA1, on integrator1 alone, so the
* same deck runs on the schematic and on the flat extracted cell and reaches
* only its ports. The bias cell is replaced by a 5 uA sink on IB, and the
* next stage by its sampling capacitor Cs2 behind its switches, drawn here
* from kit devices.
*
* In hold and transfer a 1 GH inductor feeds OUT, shifted down by
* VCMO - VCMI, into INN, so OUT settles at VCMO. Its impedance passes that
* of Ci1 near 10 Hz, and the sweep starts at 1 kHz. In reset the loop closes
* through the reset switch and OUT sits at VCMI.

* ============================================================================
* Next stage
* ============================================================================
* One switch of the tgate cell, gates driven from the bench
.subckt next_switch A B EN ENB VDD VSS
* W and L as in the tgate cell, drains and sources of one finger each
xn  A EN  B VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1
+   ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097
xp  A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1
+   ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
.ends next_switch

* Cs2 of integrator2, sampling IN in ph1 and off IN in reset. In ph2 its top
* plate sits on the virtual ground of OTA2, which is VCMI here.
.subckt next_stage IN PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB RSTB RST VCMI VCMO
+ VDD VSS
xs1a       IN   HALF RSTB RST   VDD VSS next_switch
xs1b       HALF BOT  PH1D PH1DB VDD VSS next_switch
xs4        BOT  VCMO PH2D PH2DB VDD VSS next_switch
xs2        TOP  VCMI PH1  PH1B  VDD VSS next_switch
xs3        TOP  VCMI PH2  PH2B  VDD VSS next_switch
* four 25 fF units of integrator2 (3.39 um square)
xcs2a      TOP BOT sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcs2b      TOP BOT sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcs2c      TOP BOT sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcs2d      TOP BOT sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
* wire estimates of integrator2
cw_half    HALF VSS 5f
cw_bot     BOT  VSS 8f
cw_top     TOP  VSS 8f
.ends next_stage

* ============================================================================
* First stage with static phases
* ============================================================================
* D is held high, so the DAC is on VREFH in ph2.
.subckt first_stage PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB RST RSTB V1 INN SUM
+ VCMI VCMO VDD

* references, each through the 50 Ohm of a bench buffer
vcmi_src   cmi_src   0     0.35
rcmi       cmi_src   VCMI  50
vcmo_src   cmo_src   0     0.85
rcmo       cmo_src   VCMO  50
vrefh_src  refh_src  0     1.25
rrefh      refh_src  VREFH 50
vrefl_src  refl_src  0     0.25
rrefl      refl_src  VREFL 50

* pixel follower (1/gm at 5 uA) with its 2 pF line, on COL and TBUS
vcol_src   col_src   0     0.75
rcol       col_src   COL   20k
ccol       COL       0     2p

* 5 uA sink of the bias cell, with 100 MOhm for its cascode output
ib_sink    IB 0 5u
rib_sink   IB 0 100meg

xint1      COL COL 0 VREFH VREFL VCMI VCMO V1 INN SUM
+          PH1 PH1D PH2 PH2D VDD 0 RST RSTB IB VDD 0 integrator1
xnext      V1 PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB RSTB RST VCMI VCMO VDD 0
+          next_stage

* wire estimates of channel.spice
cw_v1      V1 0 15f
cw_ib1     IB 0 10f
.ends first_stage

* ============================================================================
* Loops
* ============================================================================
* Phase pins in order PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB RST RSTB, with
* complements for the next stage's switches. Each supply has the 0.5 Ohm of
* the channel bench.

* ph1 hold
vsup_ota1_hold    sup_ota1_hold 0 {vdd}
rsup_ota1_hold    sup_ota1_hold vdd_ota1_hold 0.5
xstage_ota1_hold  vdd_ota1_hold 0 vdd_ota1_hold 0 0 vdd_ota1_hold 0 vdd_ota1_hold
+                 0 vdd_ota1_hold
+                 v1_ota1_hold inn_ota1_hold sum_ota1_hold vcmi_ota1_hold vcmo_ota1_hold
+                 vdd_ota1_hold first_stage
vprobe_ota1_hold  inn_ota1_hold sum_ota1_hold dc 0 ac 1
iprobe_ota1_hold  0 sum_ota1_hold dc 0 ac 0
eup_ota1_hold     up_ota1_hold v1_ota1_hold vcmi_ota1_hold vcmo_ota1_hold 1
ldc_ota1_hold     up_ota1_hold inn_ota1_hold 1G

* ph2 transfer
vsup_ota1_transfer   sup_ota1_transfer 0 {vdd}
rsup_ota1_transfer   sup_ota1_transfer vdd_ota1_transfer 0.5
xstage_ota1_transfer 0 vdd_ota1_transfer 0 vdd_ota1_transfer vdd_ota1_transfer 0
+                    vdd_ota1_transfer 0 0 vdd_ota1_transfer
+                    v1_ota1_transfer inn_ota1_transfer sum_ota1_transfer
+                    vcmi_ota1_transfer vcmo_ota1_transfer vdd_ota1_transfer first_stage
vprobe_ota1_transfer inn_ota1_transfer sum_ota1_transfer dc 0 ac 1
iprobe_ota1_transfer 0 sum_ota1_transfer dc 0 ac 0
eup_ota1_transfer    up_ota1_transfer v1_ota1_transfer vcmi_ota1_transfer vcmo_ota1_transfer 1
ldc_ota1_transfer    up_ota1_transfer inn_ota1_transfer 1G

* reset in ph2, where Cs1 joins the summing node
vsup_ota1_reset   sup_ota1_reset 0 {vdd}
rsup_ota1_reset   sup_ota1_reset vdd_ota1_reset 0.5
xstage_ota1_reset 0 vdd_ota1_reset 0 vdd_ota1_reset vdd_ota1_reset 0 vdd_ota1_reset 0
+                 vdd_ota1_reset 0
+                 v1_ota1_reset inn_ota1_reset sum_ota1_reset vcmi_ota1_reset vcmo_ota1_reset
+                 vdd_ota1_reset first_stage
vprobe_ota1_reset inn_ota1_reset sum_ota1_reset dc 0 ac 1
iprobe_ota1_reset 0 sum_ota1_reset dc 0 ac 0

* starting levels, so that the first Newton iteration converges
.nodeset v(v1_ota1_hold)=0.85 v(inn_ota1_hold)=0.35 v(sum_ota1_hold)=0.35
.nodeset v(v1_ota1_transfer)=0.85 v(inn_ota1_transfer)=0.35 v(sum_ota1_transfer)=0.35
.nodeset v(v1_ota1_reset)=0.35 v(inn_ota1_reset)=0.35 v(sum_ota1_reset)=0.35

* ============================================================================
* Analysis
* ============================================================================

.control
set num_threads=1
set loops = ( ota1_hold ota1_transfer ota1_reset )

save none
foreach loop $loops
  save v(v1_{$loop}) v(sum_{$loop}) v(inn_{$loop}) vprobe_{$loop}#branch
end

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* A failed operating point turns silently into a transient one, and a failed
* let keeps its old value. Every level starts from a failing value, and no
* loop data is written unless every output holds its level (VCMO in hold and
* transfer, VCMI in reset, in the order of the loops).
op
compose levels values 0.85 0.85 0.35
let failed = 0
let k = 0
foreach loop $loops
  let goal = levels[k]
  let v1_level = -1
  let v1_level = v(v1_{$loop})
  echo v1_{$loop}_v = $&v1_level
  if abs(v1_level - goal) > 0.05
    echo integrator1_stability: $loop has v1 off its level of $&goal V
    let failed = 1
  end
  let k = k + 1
end

if failed = 0

* ----------------------------------------------------------------------------
* Voltage and current injection
* ----------------------------------------------------------------------------
  ac dec 40 1k 10G
  set run_voltage = $curplot
  foreach loop $loops
    alter vprobe_{$loop} acmag=0
    alter iprobe_{$loop} acmag=1
  end
  ac dec 40 1k 10G
  set run_current = $curplot

* ----------------------------------------------------------------------------
* Loop data
* ----------------------------------------------------------------------------
* With 1 V in series tv = -v(sum) / v(inn). With 1 A into SUM ti is the
* current into the SUM side over the current into the INN side.
  set wr_singlescale
  set wr_vecnames
  option numdgt=12
  foreach loop $loops
    setplot $run_current
    let inn_current = -vprobe_{$loop}#branch
    let ti = (1 - inn_current) / inn_current
    setplot $run_voltage
    let tv = -v(sum_{$loop}) / v(inn_{$loop})
    let ti = {$run_current}.ti
    wrdata loop_{$loop}.txt tv ti
  end
else
  echo integrator1_stability: no loop data written
end
.endc

.end
