* Stage bench: VCDL1 and VCDL2 lines of five slow edges with their branches
.lib cornerMOSlv.lib mos_tt
.include ../leaves/dstage_pair.spice
.include ../leaves/dstage_dummy.spice
.include ../leaves/vcdl_branch.spice

* The default chgtol and trtol let the solver step over a whole slow edge
* (femtocoulomb node charges), which scatters the delay by several percent.
* Without a step cap the slow edges at ss and 0.35 V still come out up to
* 3 % off, and the gain up to 99 %, at any reltol. The output step of 1 us,
* which ngspice also takes as the largest time step, and these tolerances
* are the cheapest within 0.5 % of a converged delay and 3 % of its gain at
* tt and at ss and 0.35 V (make tile-solver).
.option reltol=1e-4 trtol=1 klu

.param vdd   = 0.4
.param vtune = 0

* ------------------------------------------------------------- supplies ---
vsup   vdd    0  {vdd}
vbr1   vddb1  0  {vdd}
vbr2   vddb2  0  {vdd}
vt1    vt1    0  {vtune}
vt2    vt2    0  {vtune}

* launch clock, both lines
vclk   a0     0  pulse(0 {vdd} 20u 100n 100n 250u 500u)

* --------------------------------------------------------------- branches ---
xbr1   vt1 vddb1 vb1 vddb1 0  vcdl_branch
xbr2   vt2 vddb2 vb2 vddb2 0  vcdl_branch

* ------------------------------------------------------------------ lines ---
xdl    vb1 vb2 vdd 0                  dstage_dummy
xp1    a0  a1  a0  b1  vb1 vb2 vdd 0  dstage_pair
xp2    a1  a2  b1  b2  vb1 vb2 vdd 0  dstage_pair
xp3    a2  a3  b2  b3  vb1 vb2 vdd 0  dstage_pair
xp4    a3  a4  b3  b4  vb1 vb2 vdd 0  dstage_pair
xp5    a4  a5  b4  b5  vb1 vb2 vdd 0  dstage_pair
xload  a5  a6  b5  b6  vb1 vb2 vdd 0  dstage_pair
xdr    vb1 vb2 vdd 0                  dstage_dummy

.control
set num_threads=1

* branch log-slope, two operating points 3 mV apart
dc vt1 0 3m 3m
let ibranch = -i(vbr1)
let branch_pct_per_mv = (ln(ibranch[0]) - ln(ibranch[1])) / 3 * 100
let ibranch_na = ibranch[0] * 1e9
print branch_pct_per_mv ibranch_na
set branch = $&branch_pct_per_mv

* nominal tuning, two clocks
tran 1u 1m
rusage trantime
echo stage_clocks = 2
meas tran t_launch when v(a0)=0.2 rise=2
meas tran t_a5 when v(a5)=0.2 rise=2
meas tran t_b5 when v(b5)=0.2 rise=2
meas tran t_a2 when v(a2)=0.2 rise=2
meas tran t_x3 when v(xp3.a_x)=0.2 fall=2
let delay_a_us = (t_a5 - t_launch) * 1e6
let delay_b_us = (t_b5 - t_launch) * 1e6
let edge_share = (t_x3 - t_a2) / (t_a5 - t_launch)
let slow_share = 5 * edge_share
let offset_pct = (t_b5 - t_a5) / (t_a5 - t_launch) * 100
print delay_a_us delay_b_us edge_share slow_share offset_pct

* rise of the line's end, 10 to 90 %, the edge that the phase detector sees
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
set low = $&low
set high = $&high
meas tran t_end_low when v(a5)=$low rise=2
meas tran t_end_high when v(a5)=$high rise=2
let end_rise_us = (t_end_high - t_end_low) * 1e6
print end_rise_us
set delay_a = $&delay_a_us
set delay_b = $&delay_b_us

* both lines 3 mV up, two clocks
alter vt1 dc = 3m
alter vt2 dc = 3m
tran 1u 1m
rusage trantime
echo stage_clocks = 2
meas tran t_launch_up when v(a0)=0.2 rise=2
meas tran t_a5_up when v(a5)=0.2 rise=2
meas tran t_b5_up when v(b5)=0.2 rise=2
let gain_pct_per_mv = ((t_a5_up - t_launch_up) * 1e6 / $delay_a - 1) / 3 * 100
let gain_b_pct_per_mv = ((t_b5_up - t_launch_up) * 1e6 / $delay_b - 1) / 3 * 100
let gain_hand_pct_per_mv = $branch
let gain_ratio = gain_pct_per_mv / gain_hand_pct_per_mv
print gain_pct_per_mv gain_b_pct_per_mv gain_hand_pct_per_mv gain_ratio
.endc

.end
