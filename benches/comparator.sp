* comparator.sp  Comparator trip point, decision time and power
* ============================================================================
* comparator.sp  Comparator trip point, decision time and power
* ============================================================================

* ----------------------------------------------------------------------------
* Timing and search
* ----------------------------------------------------------------------------
* CLK rises at 20 ns (cycle 1) and 120 ns (cycle 2). The offset changes in the
* precharge half of cycle 1, so cycle 1 sets the latch and cycle 2 is timed.
.param tclk      = 100n
.param tedge     = 1n
.param ofs_pre   = 0
.param ofs_test  = 0
.param ofs_step  = 0

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
vdd        vdd 0 {vdd}
vload      vload 0 {vdd}

vcm        cm 0 0.85
rinn       cm inn 1k
vofs       ofs cm PWL(0 {ofs_pre} 90n {ofs_pre} 91n {ofs_test})
vstep      inp_src ofs PULSE(0 {ofs_step} 90n 1n 1n 99n 200n)
rinp       inp_src inp 1k

vclk       clk_src 0 PULSE(0 {vdd} 20n {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk       clk_src clk 100
vforce     force 0 0

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut       inp inn clk force q qb vdd 0 comparator

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Each output drives three reference switches, 20 fF of wiring and one gate
* input of the logic. The switches run from their own supply so that the
* comparator power excludes their drivers.
xq1        cm  swq1 q  vload 0 tgate
xq2        cm  swq2 q  vload 0 tgate
xq3        cm  swq3 q  vload 0 tgate
xqb1       cm  swb1 qb vload 0 tgate
xqb2       cm  swb2 qb vload 0 tgate
xqb3       cm  swb3 qb vload 0 tgate
cswq1      swq1 0 100f
cswq2      swq2 0 100f
cswq3      swq3 0 100f
cswb1      swb1 0 100f
cswb2      swb2 0 100f
cswb3      swb3 0 100f
cwireq     q  0 20f
cwireqb    qb 0 20f

xlogicqn   lq  q  0     0     sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlogicqp   lq  q  vload vload sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlogicbn   lqb qb 0     0     sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlogicbp   lqb qb vload vload sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

.control
set num_threads=1
let supply = @vdd[dc]
set supply = "$&supply"
let vmid = $supply / 2
set vmid = "$&vmid"

* ----------------------------------------------------------------------------
* Trip point
* ----------------------------------------------------------------------------
* Each step holds the offset for two cycles and reads the StrongARM nodes late
* in the second evaluation. The first evaluation after the operating point
* starts from another tail voltage and can trip 20 mV away under mismatch, so
* it only conditions the circuit. Thirteen halvings of the 240 mV window
* leave the trip point within 15 uV, 1.5 % of the 1 mV overdrive.
set low = -0.12
set high = 0.12

alterparam ofs_pre = $low
alterparam ofs_test = $low
reset
tran 50p 168n 0 50p
let sign_low = v(xdut.sa_n)[length(time) - 1] - v(xdut.sa_p)[length(time) - 1]
set sign_low = "$&sign_low"
destroy all

alterparam ofs_pre = $high
alterparam ofs_test = $high
reset
tran 50p 168n 0 50p
let sign_high = v(xdut.sa_n)[length(time) - 1] - v(xdut.sa_p)[length(time) - 1]
set sign_high = "$&sign_high"
destroy all

repeat 13
  let mid = ($low + $high) / 2
  set mid = "$&mid"
  alterparam ofs_pre = $mid
  alterparam ofs_test = $mid
  reset
  tran 50p 168n 0 50p
  let decided = v(xdut.sa_n)[length(time) - 1] - v(xdut.sa_p)[length(time) - 1]
  if decided gt 0
    set high = $mid
  else
    set low = $mid
  end
  destroy all
end

let trip = ($low + $high) / 2
set trip = "$&trip"

* ----------------------------------------------------------------------------
* Decision time
* ----------------------------------------------------------------------------
* The later of the Q and QB crossings after the CLK edge counts. An output
* that never crosses gives about 1e9 ns, and one already on its new side
* before the edge gives 1e6 ns.
let above = $trip + 1m
let below = $trip - 1m
let above_pre = $trip - 30m
let below_pre = $trip + 30m
let alternate = $trip - 10m
set above = "$&above"
set below = "$&below"
set above_pre = "$&above_pre"
set below_pre = "$&below_pre"
set alternate = "$&alternate"

alterparam ofs_pre = $above_pre
alterparam ofs_test = $above
reset
tran 20p 172n 0 20p
meas tran clk_up_a when v(clk)=$vmid rise=2
meas tran q_pre_a find v(q) at=119n
let q_up = vecmin(time + ((time lt clk_up_a) + (v(q) lt $vmid) gt 0)) - clk_up_a
let qb_down = vecmin(time + ((time lt clk_up_a) + (v(qb) gt $vmid) gt 0)) - clk_up_a
let later = (q_up gt qb_down) * q_up + (q_up le qb_down) * qb_down
let decision_above = (q_pre_a lt $vmid) * later * 1e9 + (q_pre_a ge $vmid) * 1e6
set decision_above = "$&decision_above"
destroy all

alterparam ofs_pre = $below_pre
alterparam ofs_test = $below
reset
tran 20p 172n 0 20p
meas tran clk_up_b when v(clk)=$vmid rise=2
meas tran qb_pre_b find v(qb) at=119n
let qb_up = vecmin(time + ((time lt clk_up_b) + (v(qb) lt $vmid) gt 0)) - clk_up_b
let q_down = vecmin(time + ((time lt clk_up_b) + (v(q) gt $vmid) gt 0)) - clk_up_b
let later = (qb_up gt q_down) * qb_up + (qb_up le q_down) * q_down
let decision_below = (qb_pre_b lt $vmid) * later * 1e9 + (qb_pre_b ge $vmid) * 1e6
set decision_below = "$&decision_below"
destroy all

* ----------------------------------------------------------------------------
* Power
* ----------------------------------------------------------------------------
* The offset alternates between 10 mV below and above the trip point, so the
* outputs toggle every cycle, the most activity they can see.
alterparam ofs_pre = $alternate
alterparam ofs_test = $alternate
alterparam ofs_step = 0.02
reset
tran 20p 415n 0 50p
meas tran supply_avg avg i(vdd) from=115n to=415n
let comparator_uw = -supply_avg * $supply * 1e6

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* A trip point outside the search range gives no valid decision time.
let bracket = ($sign_low lt 0) * ($sign_high gt 0)
let trip_mv = $trip * 1000
let decision_above_ns = $decision_above
let decision_below_ns = $decision_below
let worst = (decision_above_ns gt decision_below_ns) * decision_above_ns + (decision_above_ns le decision_below_ns) * decision_below_ns
let decision_ns = bracket * worst + (1 - bracket) * 1e9
print trip_mv
print decision_above_ns
print decision_below_ns
print decision_ns
print comparator_uw
.endc

.end
