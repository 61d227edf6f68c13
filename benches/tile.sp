* Tile bench: offset, authority, balance point, gains and cost of the VCDL pair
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

* ---------------------------------------------------------------- design ---
* V_top is V_CAL after eleven coarse up steps of the integrator, which
* scale with the rail. The ring oscillator will be built from the same
* stages, so its period is taken as the multiple of path 1's delay that
* gives 2 kHz at tt. The hold is a counting period and the step
* measurement, on the C_H that the integrator's area allows.
.param vtop_share     = 0.575
.param slow_edges     = 5
.param clock_over_tau = 61
.param hold_clocks    = 40
.param c_hold         = 9p
.param ripple         = 0.5m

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

.csparam vtop_share     = {vtop_share}
.csparam slow_edges     = {slow_edges}
.csparam clock_over_tau = {clock_over_tau}
.csparam hold_clocks    = {hold_clocks}
.csparam c_hold         = {c_hold}
.csparam ripple         = {ripple}

.control
set num_threads=1
set tstep = 1u

* ------------------------------------------ branch currents, clock held
* With V_ED at the rail the VCDL1 branch is off, so the supply carries the
* VCDL2 branch alone.
op
let supply = v(vdd)
set supply = $&supply
let half = 0.5 * $supply
set half = $&half
let top = vtop_share * $supply
set vtop = $&top
let i_both = -i(vsup)
set i_both = $&i_both
alter vved dc = $supply
op
let i_b2_zero = -i(vsup)
set i_b2_zero = $&i_b2_zero
alter vvcal dc = $vtop
op
let i_b2_top = -i(vsup)
set i_b2_top = $&i_b2_top
alter vved dc = 3m
alter vvcal dc = 0
op
let i_b1_up = -i(vsup) - $i_b2_zero
set i_b1_up = $&i_b1_up
alter vved dc = 0

* ------------------------------------------------ both tuning inputs at 0 V
tran $tstep 505u
rusage trantime traniter accept equations
inventory
echo tile_clocks = 1
meas tran t_launch when v(launch)=$half rise=1
meas tran t_end1 when v(end1)=$half rise=1
meas tran t_end2 when v(end2)=$half rise=1
meas tran t_launch_fall when v(launch)=$half fall=1
meas tran t_end2_fall when v(end2)=$half fall=1
let delay_1_us = (t_end1 - t_launch) * 1e6
let delay_2_us = (t_end2 - t_launch) * 1e6
let lead_pct = (delay_1_us / delay_2_us - 1) * 100
let offset_ln = ln(delay_1_us / delay_2_us)

* The falling launch passes only fast edges, so the rest of a stage's
* delay is its slow edge; s is the speed-up of path 2 when one slow edge
* vanishes.
let slow_share = 1 - (t_end2_fall - t_launch_fall) / (t_end2 - t_launch)
let speedup_ln = -ln(1 - slow_share / slow_edges)
print delay_1_us delay_2_us lead_pct offset_ln slow_share speedup_ln
set d1 = $&delay_1_us
set d2 = $&delay_2_us
set speedup = $&speedup_ln
let f_zero = -offset_ln
set f_zero = $&f_zero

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
set gain_1 = $&gain_1_pct_per_mv
alter vved dc = 0

* ---------------------------------------------------- V_CAL at V_top
* The window's top edge: path 1 must win there, by the authority of the
* VCDL2 branch.
alter vvcal dc = $vtop
tran $tstep 505u
rusage trantime traniter accept equations
echo tile_clocks = 1
* A path that has not arrived within the clock's half period is taken to
* arrive at 1 s, later than any that did, so that it loses the window edge
* and no later line fails.
meas tran t_launch_top when v(launch)=$half rise=1
let t_end1_top = 1
let t_end2_top = 1
meas tran t_end1_top when v(end1)=$half rise=1
meas tran t_end2_top when v(end2)=$half rise=1
let vtop_mv = $vtop * 1e3
let authority_ln = ln((t_end2_top - t_launch_top) * 1e6 / $d2)
let window_ln = ln((t_end2_top - t_launch_top) / (t_end1_top - t_launch_top))
let fault_margin_ln = $speedup - window_ln
print vtop_mv authority_ln window_ln fault_margin_ln
set f_top = $&window_ln
set authority = $&authority_ln

* second method for A: the branch current cut at V_top, raised to the
* exponent that links path 1's delay to its branch current at V_ED = 0
let i_b1_zero = $i_both - $i_b2_zero
let delay_exponent = ln($d1_up / $d1) / ln(i_b1_zero / $i_b1_up)
let authority_hand_ln = delay_exponent * ln($i_b2_zero / $i_b2_top)
print delay_exponent authority_hand_ln
let cut = authority_hand_ln gt 0
set cut = $&cut
if $cut = 1
  let authority_check = authority_ln / authority_hand_ln
  print authority_check
end

* ----------------------------- balance point inside the window, V_ED = 0
* Regula falsi on ln(delay 2 / delay 1) between V_CAL = 0, where path 2
* wins, and V_top, where path 1 wins; the end kept twice in a row has its
* value halved. At most six clocks; the paths tie within 0.1 % of their
* delay, about 0.4 mV of V_CAL at the drawn pair's gain. Each transient
* makes a new plot, so the search keeps its state in variables.
*
* Hand value: a DC sweep of the VCDL2 branch current over V_CAL, with the
* VCDL1 branch off, puts the balance where that current has fallen by the
* share d / A of its cut at V_top in ln(current), the delay following the
* current as it does between 0 and V_top. The sweep starts below 0 V
* because meas finds no crossing in its first interval.
set tied = 0
set steps = 0
let bracket = ($f_zero lt 0) and ($f_top gt 0)
set bracket = $&bracket
if $bracket = 1
  alter vved dc = $supply
  dc vvcal -10m $vtop 0.5m
  let i_b2 = -i(vsup)
  let i_target = $i_b2_zero * exp(-ln($i_b2_zero / $i_b2_top) * (-($f_zero)) / $authority)
  set i_target = $&i_target
  meas dc v_hand when i_b2=$i_target
  set balance_hand = $&v_hand
  alter vved dc = 0
  alter vvcal dc = 0

  set v_low = 0
  set f_low = $f_zero
  set v_high = $vtop
  set f_high = $f_top
  set side = 0
  repeat 6
    if $tied = 0
      let v_next = ($v_low) - ($f_low) * (($v_high) - ($v_low)) / (($f_high) - ($f_low))
      set v_next = $&v_next
      alter vvcal dc = $v_next
      tran $tstep 505u
      rusage trantime traniter accept equations
      echo tile_clocks = 1
      meas tran t_launch_s when v(launch)=$half rise=1
      meas tran t_end1_s when v(end1)=$half rise=1
      meas tran t_end2_s when v(end2)=$half rise=1
      let d1_step = (t_end1_s - t_launch_s) * 1e6
      let d2_step = (t_end2_s - t_launch_s) * 1e6
      let f_step = ln(d2_step / d1_step)
      set d1_step = $&d1_step
      set d2_step = $&d2_step
      set f_step = $&f_step
      let count = $steps + 1
      set steps = $&count
      let tie = abs(f_step) lt 1e-3
      set tied = $&tie
      let below = f_step lt 0
      set below = $&below
      if $below = 1
        set v_low = $v_next
        set f_low = $f_step
        if $side = -1
          let halved = ($f_high) / 2
          set f_high = $&halved
        end
        set side = -1
      else
        set v_high = $v_next
        set f_high = $f_step
        if $side = 1
          let halved = ($f_low) / 2
          set f_low = $&halved
        end
        set side = 1
      end
    end
  end
else
  echo the window holds no balance point: the same path wins at both edges
end

if $tied = 1
  set v_balance = $v_next
  let vcal_balance_mv = $v_balance * 1e3
  let balance_hand_mv = $balance_hand * 1e3
  let balance_check = vcal_balance_mv / balance_hand_mv
  let search_steps = $steps
  print vcal_balance_mv balance_hand_mv balance_check search_steps
  set balance_mv = $&vcal_balance_mv

* ---------------------------------------- VCDL2 gain at the balance point
  let v_up = $v_balance + 3e-3
  set v_up = $&v_up
  alter vvcal dc = $v_up
  tran $tstep 505u
  rusage trantime traniter accept equations
  echo tile_clocks = 1
  meas tran t_launch_cal when v(launch)=$half rise=1
  meas tran t_end1_cal when v(end1)=$half rise=1
  meas tran t_end2_cal when v(end2)=$half rise=1
  let d1_cal = (t_end1_cal - t_launch_cal) * 1e6
  let d2_cal = (t_end2_cal - t_launch_cal) * 1e6
  let gain_2_pct_per_mv = (d2_cal / $d2_step - 1) / 3 * 100
  let cross_1_pct = (d1_cal / $d1_step - 1) * 100
  let k_ratio = gain_2_pct_per_mv / $gain_1
  let balance_ved_mv = $balance_mv * k_ratio
  print gain_2_pct_per_mv cross_1_pct k_ratio balance_ved_mv
  set k_ratio = $&k_ratio

* -------------------------------------------- hold at the balance point
* Current into the V_CAL node with the clock stopped, against a third of
* the fine step in V_CAL (the ripple over K) on C_H over the longest hold
  alter vvcal dc = $v_balance
  op
  let vcal_gate_fa = abs(i(vvcal)) * 1e15
  let hold_s = hold_clocks * clock_over_tau * $d1 * 1e-6
  let hold_drift_mv = vcal_gate_fa * 1e-15 * hold_s / c_hold * 1e3
  let hold_share = hold_drift_mv / (ripple * 1e3 / $k_ratio / 3)
  print vcal_gate_fa hold_drift_mv hold_share
else
  echo no balance point within six steps
end
.endc

.end
