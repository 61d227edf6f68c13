* Tile bench: balance point, gains and cost of the VCDL pair with its offset
.lib cornerMOSlv.lib mos_tt
.include ../build/tiles/vcdl_pair_5.spice

* The default chgtol and trtol let the solver step over a whole slow edge
* (femtocoulomb node charges), which scatters the delay by several percent.
* Without a step cap the slow edges at ss and 0.35 V still come out up to
* 3 % off, and the gain up to 99 %, at any reltol. The output step of 1 us,
* which ngspice also takes as the largest time step, and these tolerances
* are the cheapest within 0.5 % of a converged delay and 3 % of its gain at
* tt and at ss and 0.35 V (make tile-solver).
.option reltol=1e-4 trtol=1 klu

.param vdd  = 0.4
.param ved  = 0
.param vcal = 0

* ------------------------------------------------------------- supplies ---
vsup   vdd   0  {vdd}
vved   ved   0  {ved}
vvcal  vcal  0  {vcal}

* one clock of the 2 kHz launch: a rising edge at 5 us, a falling edge at
* 255 us, and the rest of the period
vclk   launch  0  pulse(0 {vdd} 5u 100n 100n 250u 500u)

* ------------------------------------------------------------------- tile ---
xdut   launch end1 end2 ved vcal vdd 0  vcdl_pair_5

* Each end drives one input buffer of the phase-detector flip-flop (the
* D and CK buffers of the pd_flop leaf are the same size)
xl1p   load1  end1  vdd  vdd  sg13_lv_pmos w=1u   l=0.26u
xl1n   load1  end1  0    0    sg13_lv_nmos w=0.5u l=0.26u
xl2p   load2  end2  vdd  vdd  sg13_lv_pmos w=1u   l=0.26u
xl2n   load2  end2  0    0    sg13_lv_nmos w=0.5u l=0.26u

.control
set num_threads=1
set tstep = 1u

* ------------------------------------------------ both tuning inputs at 0 V
tran $tstep 505u
rusage trantime traniter accept equations
inventory
echo tile_clocks = 1
let half = 0.5 * v(vdd)[0]
set half = $&half
meas tran t_launch when v(launch)=$half rise=1
meas tran t_end1 when v(end1)=$half rise=1
meas tran t_end2 when v(end2)=$half rise=1
let delay_1_us = (t_end1 - t_launch) * 1e6
let delay_2_us = (t_end2 - t_launch) * 1e6
let lead_pct = (delay_1_us / delay_2_us - 1) * 100
let offset_ln = ln(delay_1_us / delay_2_us)
print delay_1_us delay_2_us lead_pct offset_ln
set d1 = $&delay_1_us
set d2 = $&delay_2_us

* ------------------------------------------------------- V_ED at 3 mV
* Each input is stepped alone, so that a line tuned from the wrong input
* shows as a gain near zero, and the other path shows the crosstalk.
alter vved dc = 3m
tran $tstep 505u
rusage trantime traniter accept equations
echo tile_clocks = 1
meas tran t_launch_ved when v(launch)=$half rise=1
meas tran t_end1_ved when v(end1)=$half rise=1
meas tran t_end2_ved when v(end2)=$half rise=1
let d1_up = (t_end1_ved - t_launch_ved) * 1e6
let gain_1_pct_per_mv = (d1_up / $d1 - 1) / 3 * 100
let cross_2_pct = ((t_end2_ved - t_launch_ved) * 1e6 / $d2 - 1) * 100
print gain_1_pct_per_mv cross_2_pct
set d1_up = $&d1_up

* ------------------------------------------------------ V_CAL at 3 mV
alter vved dc = 0
alter vvcal dc = 3m
tran $tstep 505u
rusage trantime traniter accept equations
echo tile_clocks = 1
meas tran t_launch_cal when v(launch)=$half rise=1
meas tran t_end1_cal when v(end1)=$half rise=1
meas tran t_end2_cal when v(end2)=$half rise=1
let d1_cal = (t_end1_cal - t_launch_cal) * 1e6
let d2_up = (t_end2_cal - t_launch_cal) * 1e6
let gain_2_pct_per_mv = (d2_up / $d2 - 1) / 3 * 100
let cross_1_pct = (d1_cal / $d1 - 1) * 100
print gain_2_pct_per_mv cross_1_pct
let k_ratio = (d2_up - $d2) / ($d1_up - $d1)
print k_ratio
set k_ratio = $&k_ratio
set d2_up = $&d2_up
set d1_cal = $&d1_cal

* second method: the delay difference at V_CAL = 0 over the VCDL2 slope
let hand = ($d1 - $d2) / ((d2_up - $d2) / 3)
set balance_hand = $&hand

* ------------------- balance point: V_CAL at which the paths tie, V_ED = 0
* Secant steps on ln(delay 2 / delay 1), which is nearly straight in V_CAL,
* from the runs at 0 and 3 mV of V_CAL; at most six more clocks. The paths tie within
* 0.1 % of their delay, about 0.06 mV of V_CAL, which is above the solver's
* scatter between runs and far below sigma_b. Each transient makes a new
* plot, so the search keeps its state in variables.
let f_zero = ln($d2 / $d1)
let f_three = ln($d2_up / $d1_cal)
set v_old = 0
set f_old = $&f_zero
set v_new = 3
set f_new = $&f_three
set tied = 0
set steps = 0
repeat 6
  if $tied = 0
    let v_next = ($v_new) - ($f_new) * (($v_new) - ($v_old)) / (($f_new) - ($f_old))
    let v_volts = v_next * 1e-3
    alter vvcal dc = $&v_volts
    set v_old = $v_new
    set f_old = $f_new
    set v_new = $&v_next
    tran $tstep 505u
    rusage trantime traniter accept equations
    echo tile_clocks = 1
    meas tran t_launch_s when v(launch)=$half rise=1
    meas tran t_end1_s when v(end1)=$half rise=1
    meas tran t_end2_s when v(end2)=$half rise=1
    let f_step = ln((t_end2_s - t_launch_s) / (t_end1_s - t_launch_s))
    set f_new = $&f_step
    let count = $steps + 1
    set steps = $&count
    let tie = abs(f_step) lt 1e-3
    set tied = $&tie
  end
end
if $tied = 1
  let vcal_balance_mv = $v_new
  let balance_hand_mv = $balance_hand
  let balance_check = vcal_balance_mv / balance_hand_mv
  let balance_ved_mv = vcal_balance_mv * $k_ratio
  let search_steps = $steps
  print vcal_balance_mv balance_ved_mv balance_hand_mv balance_check search_steps
else
  echo no balance point within six secant steps
end
.endc

.end
