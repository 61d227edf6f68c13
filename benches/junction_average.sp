* Junction average probe: rectified current of a built-in diode at 433 MHz
.model junction d is=1e-10 n=1.5 cjo=5f

* Both ends are held by sources, so the average current is a function of
* the swing alone: g2 A^2 / 2 = 0.0374 pA for these values at any
* frequency. The depletion capacitance carries 20 nA of displacement
* current at 433 MHz.

* tolerances of the rectifier bench
.option reltol=1e-6 abstol=1e-18

.param freq  = 433e6
.param swing = 1.5m

vanode    anode    0  0
vcathode  cathode  0  dc 0 sin(0 {swing} {freq})
dprobe    anode cathode junction

.control
set num_threads=1

* At 433 MHz the displacement charge swings by thousands of times the
* rectified charge over 20 cycles. It changes sign with the swing and the
* rectified charge does not, so each case runs at plus and minus the swing
* and the two are averaged.
foreach frequency 10e3 433e6
  alterparam freq = $frequency
  let period = 1 / $frequency
  let start = 20 * period
  let finish = 40 * period
  let stop = 41 * period
  set start = $&start
  set finish = $&finish
  set stop = $&stop
  set currents = ( )
  foreach points 32 64
    let step = period / $points
    set step = $&step
    foreach drive 1.5m -1.5m
      alterparam swing = $drive
      reset
      tran $step $stop 0 $step
      let charge = integ(i(vcathode))
      meas tran charge_start find charge at=$start
      meas tran charge_finish find charge at=$finish
      let rectified = (charge_finish - charge_start) / ($finish - $start)
      set currents = ( $currents $&rectified )
      destroy
    end
  end
  let coarse = ($currents[1] + $currents[2]) / 2
  let fine = ($currents[3] + $currents[4]) / 2
  echo "$frequency Hz: $&coarse $&fine A at 32 and 64 points a cycle, $currents[1] $currents[3] A from the positive swing alone"
  unlet coarse fine
end
.endc

.end
