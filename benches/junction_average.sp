* Junction average probe: rectified current of a built-in diode at 433 MHz
.model junction d is=1e-10 n=1.5 cjo=5f

.param freq = 433e6

* Both ends are held by sources, so the average current is a function of
* the swing alone: g2 A^2 / 2 = 0.0374 pA for these values at any
* frequency. The depletion capacitance carries 20 pA of displacement
* current at 433 MHz.
vanode    anode    0  0
vcathode  cathode  0  dc 0 sin(0 1.5m {freq})
dprobe    anode cathode junction

.control
set num_threads=1
foreach frequency 10e3 433e6
  alterparam freq = $frequency
  set currents = ( )
  foreach points 512 1024 2048
    let period = 1 / $frequency
    let step = period / $points
    let start = 40 * period
    let stop = 60 * period
    set step = $&step
    set start = $&start
    set stop = $&stop
    reset
    tran $step $stop 0 $step
    meas tran rectified avg i(vcathode) from=$start to=$stop
    set currents = ( $currents $&rectified )
  end
  let limit = 2 * $currents[3] - $currents[2]
  echo "$frequency Hz: $currents[1] $currents[2] $currents[3] A at 512, 1024, 2048 points a cycle, extrapolated $&limit A"
end
.endc

.end
