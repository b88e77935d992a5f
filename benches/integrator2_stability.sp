* Stability bench of OTA2 on integrator2 alone, three loops
* ============================================================================
* integrator2_stability.sp  Return ratio of OTA2 in integrator2
* ============================================================================

* The loops are those of stability.sp for OTA2, on integrator2 alone, so the
* same deck runs on the schematic and on the flat extracted cell and reaches
* only its ports. The bias cell is replaced by a 5 uA sink on IB, OTA1 by its
* output impedance on IN, and the comparator by its input pair, tail and
* precharge devices, drawn here from kit devices.
*
* In hold and transfer a 1 GH inductor feeds OUT, shifted down by
* VCMO - VCMI, into INN, so OUT settles at VCMO. Its impedance passes that
* of Ci2 near 10 Hz, and the sweep starts at 1 kHz. In reset the loop closes
* through the reset switch and OUT sits at VCMI.

* ============================================================================
* Next stage
* ============================================================================
* StrongARM input of the comparator with CLK on PH1 and FORCE low. In ph1
* it has decided and both drains sit on the tail near VSS, so the pair is a
* full channel under V2. In ph2 the drains are precharged to VDD and the
* tail is off.
.subckt next_comparator INP INN CLK VDD VSS
* input pair, lvt 4 / 0.5 as in the comparator
xminp      drain_p INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+          ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xminn      drain_n INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+          ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* clocked tail, 2 / 0.15
xmtail     tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+          ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* drain precharge, 0.5 / 0.15
xmpdp      drain_p CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1
+          ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xmpdn      drain_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1
+          ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
.ends next_comparator

* ============================================================================
* Second stage with static phases
* ============================================================================
* D is held high, so Cd2 is on VREFH in ph2. v1_level is where OTA1 holds v1
* in the same phase (VCMO in hold and transfer, VCMI in reset).
.subckt second_stage PH1 PH1D PH2 PH2D RST RSTB V2 INN SUM VCMI VCMO VDD
+ params: v1_level=0.85

* references, each through the 50 Ohm of a bench buffer
vcmi_src   cmi_src   0     0.35
rcmi       cmi_src   VCMI  50
vcmo_src   cmo_src   0     0.85
rcmo       cmo_src   VCMO  50
vrefh_src  refh_src  0     1.25
rrefh      refh_src  VREFH 50
vrefl_src  refl_src  0     0.25
rrefl      refl_src  VREFL 50

* OTA1's output in its own loop, about 3 kOhm on integrator1 at ff near the
* 30 to 40 MHz where OTA2's loops cross
vv1_src    v1_src    0     {v1_level}
rv1        v1_src    V1    3k

* 5 uA sink of the bias cell, with 100 MOhm for its cascode output
ib_sink    IB 0 5u
rib_sink   IB 0 100meg

xint2      V1 VREFH VREFL VCMI VCMO V2 INN SUM
+          PH1 PH1D PH2 PH2D VDD 0 RST RSTB IB VDD 0 integrator2
xnext      V2 VCMO PH1 VDD 0 next_comparator

* wire estimates of channel.spice
cw_v1      V1 0 15f
cw_v2      V2 0 10f
cw_ib2     IB 0 10f
.ends second_stage

* ============================================================================
* Loops
* ============================================================================
* Phase pins in order PH1 PH1D PH2 PH2D RST RSTB. Each supply has the 0.5 Ohm
* of the channel bench.

* ph1 hold
vsup_ota2_hold    sup_ota2_hold 0 {vdd}
rsup_ota2_hold    sup_ota2_hold vdd_ota2_hold 0.5
xstage_ota2_hold  vdd_ota2_hold vdd_ota2_hold 0 0 0 vdd_ota2_hold
+                 v2_ota2_hold inn_ota2_hold sum_ota2_hold vcmi_ota2_hold vcmo_ota2_hold
+                 vdd_ota2_hold second_stage v1_level=0.85
vprobe_ota2_hold  inn_ota2_hold sum_ota2_hold dc 0 ac 1
iprobe_ota2_hold  0 sum_ota2_hold dc 0 ac 0
eup_ota2_hold     up_ota2_hold v2_ota2_hold vcmi_ota2_hold vcmo_ota2_hold 1
ldc_ota2_hold     up_ota2_hold inn_ota2_hold 1G

* ph2 transfer
vsup_ota2_transfer   sup_ota2_transfer 0 {vdd}
rsup_ota2_transfer   sup_ota2_transfer vdd_ota2_transfer 0.5
xstage_ota2_transfer 0 0 vdd_ota2_transfer vdd_ota2_transfer 0 vdd_ota2_transfer
+                    v2_ota2_transfer inn_ota2_transfer sum_ota2_transfer
+                    vcmi_ota2_transfer vcmo_ota2_transfer vdd_ota2_transfer second_stage
+                    v1_level=0.85
vprobe_ota2_transfer inn_ota2_transfer sum_ota2_transfer dc 0 ac 1
iprobe_ota2_transfer 0 sum_ota2_transfer dc 0 ac 0
eup_ota2_transfer    up_ota2_transfer v2_ota2_transfer vcmi_ota2_transfer vcmo_ota2_transfer 1
ldc_ota2_transfer    up_ota2_transfer inn_ota2_transfer 1G

* reset in ph2, where Cs2 and Cd2 join the summing node
vsup_ota2_reset   sup_ota2_reset 0 {vdd}
rsup_ota2_reset   sup_ota2_reset vdd_ota2_reset 0.5
xstage_ota2_reset 0 0 vdd_ota2_reset vdd_ota2_reset vdd_ota2_reset 0
+                 v2_ota2_reset inn_ota2_reset sum_ota2_reset vcmi_ota2_reset vcmo_ota2_reset
+                 vdd_ota2_reset second_stage v1_level=0.35
vprobe_ota2_reset inn_ota2_reset sum_ota2_reset dc 0 ac 1
iprobe_ota2_reset 0 sum_ota2_reset dc 0 ac 0

* starting levels, so that the first Newton iteration converges
.nodeset v(v2_ota2_hold)=0.85 v(inn_ota2_hold)=0.35 v(sum_ota2_hold)=0.35
.nodeset v(v2_ota2_transfer)=0.85 v(inn_ota2_transfer)=0.35 v(sum_ota2_transfer)=0.35
.nodeset v(v2_ota2_reset)=0.35 v(inn_ota2_reset)=0.35 v(sum_ota2_reset)=0.35

* ============================================================================
* Analysis
* ============================================================================

.control
set num_threads=1
set loops = ( ota2_hold ota2_transfer ota2_reset )

save none
foreach loop $loops
  save v(v2_{$loop}) v(sum_{$loop}) v(inn_{$loop}) vprobe_{$loop}#branch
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
  let v2_level = -1
  let v2_level = v(v2_{$loop})
  echo v2_{$loop}_v = $&v2_level
  if abs(v2_level - goal) > 0.05
    echo integrator2_stability: $loop has v2 off its level of $&goal V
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
  echo integrator2_stability: no loop data written
end
.endc

.end
