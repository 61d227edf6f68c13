* Detector transient: settled output of four stages under a 433 MHz carrier
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../build/tiles/detector_4.spice

.param amplitude = 8m

* -------------------------------------------------------------- sources ---
vrf    rf    0  dc 0 sin(0 {amplitude} 433e6)
vfoot  foot  0  0

* --------------------------------------------------------------- detector ---
* V_ED is left without the VCDL1 branch. With the extracted pair on it the
* run takes some four hours instead of four minutes, and on the
* schematic netlists both settled to the same rise within 0.1 %.
xdet   rf  out  foot  0  detector_4
vout   out  ved  0

.control
set num_threads=1
set noinit

* The rectified currents are femtoamperes to picoamperes under tens of
* nanoamperes of 433 MHz displacement current, and V_ED integrates their
* error over some 10^5 cycles, so the solver runs as tight as in the
* detector bench.
option reltol=1e-6 abstol=1e-18

* A transient operating point, ngspice's last resort, ends before the
* ladder settles. Settled, both ends of the ladder carry the same current.
op
let agree = abs(i(vout) + i(vfoot)) le 0.01 * abs(i(vfoot)) + 1f
set agree = $&agree
if $agree = 0
  echo the operating point has not settled
  quit 1
end

* Only V_ED is kept. At 32 points a cycle a run of 100 us holds some
* 1.4 million points a vector.
save v(ved)

let period = 1 / 433e6
let step = period / 32
set step = $&step

* Chunks of 20 us, whole cycles, at most 40 of them. A chunk is about two
* thirds of the time constant at tt and a seventh of it at ss.
let cycles = 8660
let chunk = cycles * period
let window = 1000 * period
let limit = 40 * chunk
set chunk = $&chunk
set window = $&window
set limit = $&limit

* --------------------------------------------------------------- settling ---
* The run stops at the end of every chunk and goes on while the mean of
* V_ED over the last 1000 cycles of the last three chunks, taken as an
* exponential approach, leaves more than 5 % of the rise to come.
set levels = ( )
set count = 0
set settled = 0
stop when time = $chunk
tran $step $limit 0 $step
let start = v(ved)[0]
set start = $&start
repeat 40
  if $settled = 0
    let count = $count + 1
    set count = $&count
    let stop_time = $count * $chunk
    let from_time = stop_time - $window
    meas tran level avg v(ved) from=$&from_time to=$&stop_time
    set levels = ( $levels $&level )
    if $count ge 3
      let last = $count
      let middle = $count - 1
      let first = $count - 2
      set last = $&last
      set middle = $&middle
      set first = $&first
      let ratio = ($levels[$last] - $levels[$middle]) / ($levels[$middle] - $levels[$first])
      let remaining = ($levels[$last] - $levels[$middle]) * ratio / (1 - ratio)
      let final = $levels[$last] + remaining
      let left = abs(remaining / (final - $start))
      let converging = (ratio gt 0) and (ratio lt 1) and (left le 0.05)
      set converging = $&converging
      if $converging = 1
        set settled = 1
        let ved_settled_mv = $levels[$last] * 1e3
        let ved_start_mv = $start * 1e3
        let rise_mv = ved_settled_mv - ved_start_mv
        let ved_final_mv = final * 1e3
        let settling_left_pct = left * 100
        let tau_us = -$chunk / ln(ratio) * 1e6
        let settled_us = stop_time * 1e6
        echo ved_settled_mv = $&ved_settled_mv
        echo ved_start_mv = $&ved_start_mv
        echo rise_mv = $&rise_mv
        echo ved_final_mv = $&ved_final_mv
        echo settling_left_pct = $&settling_left_pct
        echo tau_us = $&tau_us
        echo settled_us = $&settled_us
      end
    end
    if $settled = 0
      if $count lt 40
        let next = ($count + 1) * $chunk
        stop when time = $&next
        resume
      end
    end
  end
end
rusage trantime
.endc

.end
