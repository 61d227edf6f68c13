* Phase-detector bench: decisions, time offset and current of pd_flop
.lib cornerMOSlv.lib mos_tt
.include ../leaves/pd_flop.spice

* The decision hangs on nanoseconds inside microsecond ramps. With these
* tolerances the offset at tt holds within 1 ns for output steps of 0.1
* to 1 us; with the stage bench's it moves by up to 56 ns and decisions
* at 10 ns go wrong (make pd-tolerance).
.option reltol=1e-5 trtol=1 chgtol=1e-18 vntol=1e-8

.param vdd  = 0.4
.param ramp = 8u
.param dt   = 0
.param pre  = 0

* ------------------------------------------------------------- supplies ---
vsup  vdd  0  {vdd}

* A fast clock at 2 us loads Q with the level pre, the opposite of the
* decision expected, so that every decision moves Q. Both inputs then
* rise from 100 us, more slowly than the end of a VCDL line at ss and 0.35 V,
* and fall half a 2 kHz period later. The inner nodes of the flop settle
* for tens of microseconds at ss and 0.35 V after the load, which would
* read as hysteresis if the ramps came sooner. D is path 2 and CK is
* path 1, so Q = 1 when D leads.
vck   ck   0  pwl(0 0 2u 0 2.1u {vdd} 4u {vdd} 4.1u 0
+                100u 0 {100u + ramp} {vdd} 350u {vdd} {350u + ramp} 0)
vd    d    0  pwl(0 {pre * vdd} 6u {pre * vdd} 6.1u 0
+                {100u + dt} 0 {100u + dt + ramp} {vdd}
+                {350u + dt} {vdd} {350u + dt + ramp} 0)

xdut  d ck q vdd 0 pd_flop

.control
set num_threads=1

* Values that outlive an analysis are kept in shell variables, because
* each analysis starts a plot of its own.
set start = 100e-6
set window = 134e-6
set step = 200n

* ----------------------------------------------------------- time offset ---
* Q is judged 30 us after the clock's mid-swing, well inside half a
* period, from both previous states of Q. The settling time runs from
* the start of the clock ramp.
set offsets = ( )
foreach previous 0 1
  alterparam pre = $previous
  set lead = -4e-6
  set lag = 4e-6
  let count = 0
  while count < 14
    let try = ($lead + $lag) / 2
    set try = $&try
    alterparam dt = $try
    reset
    tran $step $window
    let qend = v(q)[length(v(q)) - 1]
    if qend > v(vdd)[0] / 2
      set lead = $try
    else
      set lag = $try
    end
    let count = count + 1
  end
  let found = ($lead + $lag) / 2
  set offsets = ( $offsets $&found )
end
let offset = ($offsets[1] + $offsets[2]) / 2
set offset = $&offset
let offset_ns = offset * 1e9
let hysteresis_ns = ($offsets[2] - $offsets[1]) * 1e9
echo offset_ns = $&offset_ns
echo hysteresis_ns = $&hysteresis_ns

* ------------------------------------------------------------- decisions ---
* 1 when path 2 came first, 0 when path 1 did, 0.5 when undecided
set wrong = 0
set settle = 0
set resolved = 0
set unresolved = 0
foreach step_ns 1000 100 10 3 1
  foreach want 1 0
    let try = $offset + (1 - 2 * $want) * $step_ns * 1e-9
    set try = $&try
    alterparam dt = $try
    let previous = 1 - $want
    alterparam pre = $&previous
    reset
    tran $step $window
    let rail = v(vdd)[0]
    let qend = v(q)[length(v(q)) - 1]
    let decision = 0.5
    if qend > 0.9 * rail
      let decision = 1
    end
    if qend < 0.1 * rail
      let decision = 0
    end
    if $want = 1
      echo q_lead_{$step_ns}ns = $&decision
    else
      echo q_lag_{$step_ns}ns = $&decision
    end
    if decision = $want
      let qmid = rail / 2
      set qmid = $&qmid
      meas tran tq when v(q)=$qmid cross=last
      let settle = (tq - $start) * 1e6
      if settle > $settle
        set settle = $&settle
      end
    else
      set unresolved = 1
      if $step_ns ge 10
        let wrong = $wrong + 1
        set wrong = $&wrong
      end
    end
  end
  if $unresolved = 0
    set resolved = $step_ns
  end
end
echo wrong_decisions = $wrong
echo resolved_ns = $resolved
echo settle_us = $settle

* -------------------------------------------------------------- current ---
* one 2 kHz period from just before the rising ramps, path 1 first
let try = $offset + 1e-6
alterparam dt = $&try
alterparam pre = 1
reset
tran 1u 600u
meas tran iavg avg i(vsup) from=98u to=598u
meas tran ileak avg i(vsup) from=90u to=98u
let idd_na = -iavg * 1e9
let leak_na = -ileak * 1e9
echo idd_na = $&idd_na
echo leak_na = $&leak_na
rusage trantime
.endc

.end
