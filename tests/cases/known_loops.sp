* Known-answer loops for the loop margin measurement
* ============================================================================
* known_loops.sp  Two ideal loops of known phase margin
* ============================================================================

* Each loop is -K through unity-gain buffered RC poles, driving SUM through
* Rs, with Rl from INN to ground. Rs = Rl halves the return ratio, so the
* voltage injection alone reads it near twice too high and only the double
* injection gives
*   T(s) = K Rl / (Rs + Rl) / product of (1 + s / (2 pi fp))
* stable    K = 2e4, poles at 1 kHz, 20 MHz and 200 MHz (about +63 deg)
* unstable  K = 4e5, poles at 1 kHz, 1 MHz and 1 MHz (crossing near -250 deg)
* Every pole is R = 1 kOhm with C = 1 / (2 pi R fp).

.param rpole = 1k
.param pi    = 3.14159265358979

* ----------------------------------------------------------------------------
* Stable loop
* ----------------------------------------------------------------------------
egain_stable  a_stable   0 inn_stable 0 -2e4
rp1_stable    a_stable   b_stable   {rpole}
cp1_stable    b_stable   0          {1 / (2 * pi * rpole * 1e3)}
eb1_stable    c_stable   0 b_stable 0 1
rp2_stable    c_stable   d_stable   {rpole}
cp2_stable    d_stable   0          {1 / (2 * pi * rpole * 20e6)}
eb2_stable    e_stable   0 d_stable 0 1
rp3_stable    e_stable   f_stable   {rpole}
cp3_stable    f_stable   0          {1 / (2 * pi * rpole * 200e6)}
eb3_stable    g_stable   0 f_stable 0 1
rs_stable     g_stable   sum_stable 1k
rl_stable     inn_stable 0          1k
vprobe_stable inn_stable sum_stable dc 0 ac 1
iprobe_stable 0          sum_stable dc 0 ac 0

* ----------------------------------------------------------------------------
* Unstable loop
* ----------------------------------------------------------------------------
egain_unstable  a_unstable   0 inn_unstable 0 -4e5
rp1_unstable    a_unstable   b_unstable   {rpole}
cp1_unstable    b_unstable   0            {1 / (2 * pi * rpole * 1e3)}
eb1_unstable    c_unstable   0 b_unstable 0 1
rp2_unstable    c_unstable   d_unstable   {rpole}
cp2_unstable    d_unstable   0            {1 / (2 * pi * rpole * 1e6)}
eb2_unstable    e_unstable   0 d_unstable 0 1
rp3_unstable    e_unstable   f_unstable   {rpole}
cp3_unstable    f_unstable   0            {1 / (2 * pi * rpole * 1e6)}
eb3_unstable    g_unstable   0 f_unstable 0 1
rs_unstable     g_unstable   sum_unstable 1k
rl_unstable     inn_unstable 0            1k
vprobe_unstable inn_unstable sum_unstable dc 0 ac 1
iprobe_unstable 0            sum_unstable dc 0 ac 0

* ----------------------------------------------------------------------------
* Analysis, as in the stability benches
* ----------------------------------------------------------------------------
.control
set num_threads=1
set loops = ( stable unstable )
save none
foreach loop $loops
  save v(sum_{$loop}) v(inn_{$loop}) vprobe_{$loop}#branch
end

op
ac dec 40 10 10G
set run_voltage = $curplot
foreach loop $loops
  alter vprobe_{$loop} acmag=0
  alter iprobe_{$loop} acmag=1
end
ac dec 40 10 10G
set run_current = $curplot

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
.endc

.end
