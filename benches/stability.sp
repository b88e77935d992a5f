* Stability bench of both integrator OTAs, six loops
* ============================================================================
* stability.sp  Return ratio of OTA1 and OTA2 in their integrators
* ============================================================================

* Each loop is a whole channel path (bias, both integrators, the comparator
* and the channel's wire estimates) with static phases and its own supply and
* references, so the six loops share no node and are injected together. The
* loop under test is broken between its integrator's SUM and INN ports, which
* the drawn integrator1 also brings out, and the other integrator has SUM and
* INN joined as in the channel.
*
* In hold and transfer the integrating capacitor leaves the summing node
* without a DC path. A 1 GH inductor feeds OUT, shifted down by VCMO - VCMI,
* into INN, so OUT settles at VCMO. Its impedance passes that of the
* integrating capacitor near 10 Hz, and the sweep starts at 1 kHz. In reset
* each loop closes through its own reset switch and OUT sits at VCMI.

.include spice/integrator1.spice
.include spice/integrator2.spice

* ============================================================================
* Channel path with static phases
* ============================================================================
* D is held high, so integrator1's DAC is on VREFH and Cd2 on VREFH in ph2.
.subckt channel_path PH1 PH1D PH2 PH2D RST RSTB V1 INN1 SUM1 V2 INN2 SUM2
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

* 10 uA reference with a 100 MOhm source resistance
ibias_src  VDD IBIAS 10u
rbias_src  VDD IBIAS 100meg

* blocks
xbias      IBIAS IB1 IB2 VDD 0 bias
xint1      COL COL 0 VREFH VREFL VCMI VCMO V1 INN1 SUM1
+          PH1 PH1D PH2 PH2D VDD 0 RST RSTB IB1 VDD 0 integrator1
xint2      V1 VREFH VREFL VCMI VCMO V2 INN2 SUM2
+          PH1 PH1D PH2 PH2D VDD 0 RST RSTB IB2 VDD 0 integrator2
xcomp      V2 VCMO PH1 VDD Q QB VDD 0 comparator

* wire estimates of channel.spice
cw_v1      V1  0 15f
cw_v2      V2  0 10f
cw_ib1     IB1 0 10f
cw_ib2     IB2 0 10f
.ends channel_path

* ============================================================================
* Loops
* ============================================================================
* Phase pins in order PH1 PH1D PH2 PH2D RST RSTB. Each supply has the 0.5 Ohm
* of the channel bench.

* OTA1, ph1 hold
vsup_ota1_hold   sup_ota1_hold 0 {vdd}
rsup_ota1_hold   sup_ota1_hold vdd_ota1_hold 0.5
xpath_ota1_hold  vdd_ota1_hold vdd_ota1_hold 0 0 0 vdd_ota1_hold
+                v1_ota1_hold inn_ota1_hold sum_ota1_hold v2_ota1_hold joint_ota1_hold joint_ota1_hold
+                vcmi_ota1_hold vcmo_ota1_hold vdd_ota1_hold channel_path
vprobe_ota1_hold inn_ota1_hold sum_ota1_hold dc 0 ac 1
iprobe_ota1_hold 0 sum_ota1_hold dc 0 ac 0
eup1_ota1_hold   up1_ota1_hold v1_ota1_hold vcmi_ota1_hold vcmo_ota1_hold 1
ldc1_ota1_hold   up1_ota1_hold inn_ota1_hold 1G
eup2_ota1_hold   up2_ota1_hold v2_ota1_hold vcmi_ota1_hold vcmo_ota1_hold 1
ldc2_ota1_hold   up2_ota1_hold joint_ota1_hold 1G

* OTA1, ph2 transfer
vsup_ota1_transfer  sup_ota1_transfer 0 {vdd}
rsup_ota1_transfer  sup_ota1_transfer vdd_ota1_transfer 0.5
xpath_ota1_transfer 0 0 vdd_ota1_transfer vdd_ota1_transfer 0 vdd_ota1_transfer
+                   v1_ota1_transfer inn_ota1_transfer sum_ota1_transfer
+                   v2_ota1_transfer joint_ota1_transfer joint_ota1_transfer
+                   vcmi_ota1_transfer vcmo_ota1_transfer vdd_ota1_transfer channel_path
vprobe_ota1_transfer inn_ota1_transfer sum_ota1_transfer dc 0 ac 1
iprobe_ota1_transfer 0 sum_ota1_transfer dc 0 ac 0
eup1_ota1_transfer   up1_ota1_transfer v1_ota1_transfer vcmi_ota1_transfer vcmo_ota1_transfer 1
ldc1_ota1_transfer   up1_ota1_transfer inn_ota1_transfer 1G
eup2_ota1_transfer   up2_ota1_transfer v2_ota1_transfer vcmi_ota1_transfer vcmo_ota1_transfer 1
ldc2_ota1_transfer   up2_ota1_transfer joint_ota1_transfer 1G

* OTA1, reset in ph2, where Cs1 joins the summing node
vsup_ota1_reset  sup_ota1_reset 0 {vdd}
rsup_ota1_reset  sup_ota1_reset vdd_ota1_reset 0.5
xpath_ota1_reset 0 0 vdd_ota1_reset vdd_ota1_reset vdd_ota1_reset 0
+                v1_ota1_reset inn_ota1_reset sum_ota1_reset v2_ota1_reset joint_ota1_reset joint_ota1_reset
+                vcmi_ota1_reset vcmo_ota1_reset vdd_ota1_reset channel_path
vprobe_ota1_reset inn_ota1_reset sum_ota1_reset dc 0 ac 1
iprobe_ota1_reset 0 sum_ota1_reset dc 0 ac 0

* OTA2, ph1 hold
vsup_ota2_hold   sup_ota2_hold 0 {vdd}
rsup_ota2_hold   sup_ota2_hold vdd_ota2_hold 0.5
xpath_ota2_hold  vdd_ota2_hold vdd_ota2_hold 0 0 0 vdd_ota2_hold
+                v1_ota2_hold joint_ota2_hold joint_ota2_hold v2_ota2_hold inn_ota2_hold sum_ota2_hold
+                vcmi_ota2_hold vcmo_ota2_hold vdd_ota2_hold channel_path
vprobe_ota2_hold inn_ota2_hold sum_ota2_hold dc 0 ac 1
iprobe_ota2_hold 0 sum_ota2_hold dc 0 ac 0
eup1_ota2_hold   up1_ota2_hold v1_ota2_hold vcmi_ota2_hold vcmo_ota2_hold 1
ldc1_ota2_hold   up1_ota2_hold joint_ota2_hold 1G
eup2_ota2_hold   up2_ota2_hold v2_ota2_hold vcmi_ota2_hold vcmo_ota2_hold 1
ldc2_ota2_hold   up2_ota2_hold inn_ota2_hold 1G

* OTA2, ph2 transfer
vsup_ota2_transfer  sup_ota2_transfer 0 {vdd}
rsup_ota2_transfer  sup_ota2_transfer vdd_ota2_transfer 0.5
xpath_ota2_transfer 0 0 vdd_ota2_transfer vdd_ota2_transfer 0 vdd_ota2_transfer
+                   v1_ota2_transfer joint_ota2_transfer joint_ota2_transfer
+                   v2_ota2_transfer inn_ota2_transfer sum_ota2_transfer
+                   vcmi_ota2_transfer vcmo_ota2_transfer vdd_ota2_transfer channel_path
vprobe_ota2_transfer inn_ota2_transfer sum_ota2_transfer dc 0 ac 1
iprobe_ota2_transfer 0 sum_ota2_transfer dc 0 ac 0
eup1_ota2_transfer   up1_ota2_transfer v1_ota2_transfer vcmi_ota2_transfer vcmo_ota2_transfer 1
ldc1_ota2_transfer   up1_ota2_transfer joint_ota2_transfer 1G
eup2_ota2_transfer   up2_ota2_transfer v2_ota2_transfer vcmi_ota2_transfer vcmo_ota2_transfer 1
ldc2_ota2_transfer   up2_ota2_transfer inn_ota2_transfer 1G

* OTA2, reset in ph2, where Cs2 and Cd2 join the summing node
vsup_ota2_reset  sup_ota2_reset 0 {vdd}
rsup_ota2_reset  sup_ota2_reset vdd_ota2_reset 0.5
xpath_ota2_reset 0 0 vdd_ota2_reset vdd_ota2_reset vdd_ota2_reset 0
+                v1_ota2_reset joint_ota2_reset joint_ota2_reset v2_ota2_reset inn_ota2_reset sum_ota2_reset
+                vcmi_ota2_reset vcmo_ota2_reset vdd_ota2_reset channel_path
vprobe_ota2_reset inn_ota2_reset sum_ota2_reset dc 0 ac 1
iprobe_ota2_reset 0 sum_ota2_reset dc 0 ac 0

* ----------------------------------------------------------------------------
* Starting levels
* ----------------------------------------------------------------------------
* The comparator is held preset through FORCE, so its StrongARM precharges
* and its SR latch holds d = +1 while it loads v2. Evaluating with v2 on
* VCMO, it has a metastable point that gmin stepping reaches at ss with both
* integrators extracted, whatever the starting levels, and whose huge
* small-signal gain disturbs every loop of the path. The analysis checks
* that the latch holds Q high.
.nodeset v(v1_ota1_hold)=0.85 v(v2_ota1_hold)=0.85 v(inn_ota1_hold)=0.35
+        v(sum_ota1_hold)=0.35 v(joint_ota1_hold)=0.35
.nodeset v(v1_ota1_transfer)=0.85 v(v2_ota1_transfer)=0.85 v(inn_ota1_transfer)=0.35
+        v(sum_ota1_transfer)=0.35 v(joint_ota1_transfer)=0.35
.nodeset v(v1_ota1_reset)=0.35 v(v2_ota1_reset)=0.35 v(inn_ota1_reset)=0.35
+        v(sum_ota1_reset)=0.35 v(joint_ota1_reset)=0.35
.nodeset v(v1_ota2_hold)=0.85 v(v2_ota2_hold)=0.85 v(inn_ota2_hold)=0.35
+        v(sum_ota2_hold)=0.35 v(joint_ota2_hold)=0.35
.nodeset v(v1_ota2_transfer)=0.85 v(v2_ota2_transfer)=0.85 v(inn_ota2_transfer)=0.35
+        v(sum_ota2_transfer)=0.35 v(joint_ota2_transfer)=0.35
.nodeset v(v1_ota2_reset)=0.35 v(v2_ota2_reset)=0.35 v(inn_ota2_reset)=0.35
+        v(sum_ota2_reset)=0.35 v(joint_ota2_reset)=0.35

* ============================================================================
* Analysis
* ============================================================================
.csparam vdd_cs = {vdd}

.control
set num_threads=1
set loops = ( ota1_hold ota1_transfer ota1_reset ota2_hold ota2_transfer ota2_reset )

save none
foreach loop $loops
  save v(v1_{$loop}) v(v2_{$loop}) v(sum_{$loop}) v(inn_{$loop}) vprobe_{$loop}#branch
end
save v(xpath_ota1_hold.q) v(xpath_ota1_hold.qb)
save v(xpath_ota2_hold.q) v(xpath_ota2_hold.qb)

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* A failed operating point turns silently into a transient one, and a failed
* let keeps its old value. Every level starts from a failing value, and no
* loop data is written unless both outputs of every loop hold their level
* (VCMO in hold and transfer, VCMI in reset, in the order of the loops).
op
compose levels values 0.85 0.85 0.35 0.85 0.85 0.35
let failed = 0
let k = 0
foreach loop $loops
  let goal = levels[k]
  let v1_level = -1
  let v2_level = -1
  let v1_level = v(v1_{$loop})
  let v2_level = v(v2_{$loop})
  echo v1_{$loop}_v = $&v1_level
  echo v2_{$loop}_v = $&v2_level
  if abs(v1_level - goal) > 0.05
    echo stability: $loop has v1 off its level of $&goal V
    let failed = 1
  end
  if abs(v2_level - goal) > 0.05
    echo stability: $loop has v2 off its level of $&goal V
    let failed = 1
  end
  let k = k + 1
end
foreach loop ota1_hold ota2_hold
  let decision = 0
  let decision = v(xpath_{$loop}.q) - v(xpath_{$loop}.qb)
  echo comparator_{$loop}_v = $&decision
  if decision < 0.5 * vdd_cs
    echo stability: $loop has the comparator latch off its preset in the operating point
    let failed = 1
  end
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
  echo stability: no loop data written
end
.endc

.end
