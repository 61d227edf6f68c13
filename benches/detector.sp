* Detector bench: output pole, resistance and RF conversion of two ladders
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../build/tiles/detector_4.spice
.include ../build/tiles/detector_20.spice
.include ../build/tiles/vcdl_pair_5.spice

* The operating point and the AC analyses need no more than this, and at
* the transients' tolerances gmin stepping fails on the loads.
.option reltol=1e-4

.param vdd    = 0.4
.param loaded = 1
.param short  = 1e16

* ------------------------------------------------------------- supplies ---
vsup     vdd      0  {vdd}
vrf      rf       0  dc 0 ac 0 sin(0 0 433e6)
btemp    celsius  0  v = temper

* ------------------------------------------------------------ detectors ---
* Each VED reaches its load through a sense source, which therefore carries
* the detector's current alone.
vfoot4   foot4   0      0
xdet4    rf      out4   foot4   0  detector_4
vout4    out4    ved4   0
rshort4  ved4    0      {short}
itest4   0       ved4   dc 0 ac 0

vfoot20  foot20  0      0
xdet20   rf      out20  foot20  0  detector_20
vout20   out20   ved20  0
rshort20 ved20   0      {short}
itest20  0       ved20  dc 0 ac 0

* ---------------------------------------------------------------- loads ---
* VCDL1 tuning branch of the core's pair on each VED. The transients hold
* VED at 0 V, where a load only adds its own gate current, which bypasses
* the sense source, so they run without the loads, which would take 85 %
* of their time.
.if (loaded == 1)
xload4   0  load4_end1   load4_end2   ved4   0  vdd  0  vcdl_pair_5
xload20  0  load20_end1  load20_end2  ved20  0  vdd  0  vcdl_pair_5
.endif

.control
set num_threads=1
set noinit

* Values that outlive an analysis are kept in shell variables, because
* each analysis starts a plot of its own.
* ------------------------------------------------------- open-circuit DC ---
op

* Where gmin and source stepping fail, ngspice takes the end of a short
* transient as the operating point without an error, and the ladder has
* not settled there. Settled, both ends of a ladder carry the same current.
let agree = abs(i(vout4) + i(vfoot4)) le 0.01 * abs(i(vfoot4)) + 1f
let agree = agree and (abs(i(vout20) + i(vfoot20)) le 0.01 * abs(i(vfoot20)) + 1f)
set settled = $&agree
if $settled = 0
  echo the operating point has not settled
  quit 1
end

let vt = boltz * (v(celsius) + 273.15) / echarge
set vt = $&vt
let ved_dc_mv = v(ved4) * 1e3
let ved_dc_mv_20 = v(ved20) * 1e3
echo ved_dc_mv = $&ved_dc_mv
echo ved_dc_mv_20 = $&ved_dc_mv_20

* ---------------------------------------------------- output impedance ---
alter itest4 ac = 1
alter itest20 ac = 1
ac dec 50 1m 100meg
foreach size 4 20
  if $size = 4
    set suffix = ""
  else
    set suffix = _$size
  end
  let impedance = vm(ved{$size})
  let low = impedance[0]
  let corner = low / sqrt(2)
  meas ac pole when impedance=$&corner fall=1
  let tau_us = 1e6 / (2 * pi * pole)
  let rout_gohm = low * 1e-9
  echo pole_hz{$suffix} = $&pole
  echo tau_us{$suffix} = $&tau_us
  echo rout_gohm{$suffix} = $&rout_gohm
  if $size = 4
    set resistance4 = $&low
  else
    set resistance20 = $&low
  end
end

* -------------------------------------------------------------- coupling ---
* swing of an inner node coupled to RF_IN, over RF_IN
alter itest4 ac = 0
alter itest20 ac = 0
alter vrf ac = 1
ac lin 1 433e6 433e6
let coupling = vm(xdet4.n3)
let coupling_20 = vm(xdet20.n19)
echo coupling = $&coupling
echo coupling_20 = $&coupling_20
let law_mv = 4 * (coupling * 4m)^2 / (4 * 1.2 * $vt) * 1e3
let law_mv_20 = 20 * (coupling_20 * 4m)^2 / (4 * 1.2 * $vt) * 1e3
echo law_mv = $&law_mv
echo law_mv_20 = $&law_mv_20
set law4 = $&law_mv
set law20 = $&law_mv_20

* ---------------------------------------------------------- inner swings ---
* A diode rectifies the square of the swing across it. Held at 0 V, the end
* diodes see the whole swing of their coupled neighbour, while an inner one
* loses the few percent that reach its uncoupled node. The end currents
* are therefore scaled by the mean square swing of the open ladder over
* that of the held ends.
foreach size 4 20
  if $size = 4
    set nodes = ( 1 2 3 )
  else
    set nodes = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 )
  end
  let previous = 0
  let squares = 0
  foreach node $nodes
    let present = v(xdet{$size}.n{$node})
    let squares = squares + mag(present - previous)^2
    let previous = present
  end
  let squares = squares + mag(v(out{$size}) - previous)^2
  let open_squares = squares / $size
  if $size = 4
    set open4 = $&open_squares
  else
    set open20 = $&open_squares
  end
end

alter rshort4 = 1
alter rshort20 = 1
ac lin 1 433e6 433e6
foreach size 4 20
  let last = $size - 1
  set last = $&last
  let first_square = mag(v(xdet{$size}.n1))^2
  let last_square = mag(v(xdet{$size}.n{$last}) - v(out{$size}))^2
  let ends = (first_square + last_square) / 2
  if $size = 4
    let ladder_factor = $open4 / ends
    set factor4 = $&ladder_factor
    echo ladder_factor = $&ladder_factor
  else
    let ladder_factor = $open20 / ends
    set factor20 = $&ladder_factor
    echo ladder_factor_20 = $&ladder_factor
  end
end

* ------------------------------------------------- short-circuit current ---
* VREF and VED are held at 0 V, and over 41 cycles the inner nodes move by
* microvolts, so each end carries the rectified current of its end diode.
* With the alternating coupling the mean of both ends, scaled by the
* ladder factor, is the mean of the open ladder, which is its short-circuit
* current. Unscaled, four schematic stages at tt read 7 % above the same
* ladder held at both ends until it settled.
*
* The charge is read at 20 and 40 cycles. Even there the displacement
* charge at the window ends is up to a thousand times the rectified
* charge, so each amplitude runs again with the RF inverted. The
* displacement part changes sign and the rectified part does not, and the
* mean of both runs cancels it.
alterparam loaded = 0
alterparam short = 1
reset

* The rectified currents are femtoamperes to picoamperes under tens of
* nanoamperes of 433 MHz displacement current. At reltol=1e-4 their average
* is up to 60 % off and moves with the step, and at 1e-6 it is converged.
option reltol=1e-6 abstol=1e-18
let period = 1 / 433e6
let start = 20 * period
let stop = 40 * period
let finish = 41 * period
set period = $&period
set start = $&start
set stop = $&stop
set finish = $&finish
set currents4 = ( )
set currents20 = ( )
foreach points 32 64
  if $points = 32
    set amplitudes = ( 4m 8m 16m )
  else
    set amplitudes = ( 4m )
  end
  let step = $period / $points
  set step = $&step
  foreach amplitude $amplitudes
    set charge4 = 0
    set charge20 = 0
    foreach sign 1 -1
      let drive = $sign * $amplitude
      set drive = $&drive
      alter @vrf[sin] = [ 0 $drive 433e6 ]
      tran $step $finish 0 $step
      rusage trantime
      let both4 = integ(i(vout4) - i(vfoot4))
      let both20 = integ(i(vout20) - i(vfoot20))
      meas tran early4 find both4 at=$start
      meas tran late4 find both4 at=$stop
      meas tran early20 find both20 at=$start
      meas tran late20 find both20 at=$stop
      let sum4 = $charge4 + late4 - early4
      let sum20 = $charge20 + late20 - early20
      set charge4 = $&sum4
      set charge20 = $&sum20
    end

* two runs, two ends
    let current4 = $charge4 / 4 / ($stop - $start)
    let current20 = $charge20 / 4 / ($stop - $start)
    set currents4 = ( $currents4 $&current4 )
    set currents20 = ( $currents20 $&current20 )
  end
end

* ------------------------------------------------------------ conversion ---
set amplitudes = ( 4m 8m 16m )
foreach size 4 20
  if $size = 4
    set suffix = ""
    set currents = ( $currents4 )
    set resistance = $resistance4
    set law = $law4
    set factor = $factor4
  else
    set suffix = _$size
    set currents = ( $currents20 )
    set resistance = $resistance20
    set law = $law20
    set factor = $factor20
  end
  set conversions = ( )
  foreach index 1 2 3
    let isc_pa = $currents[$index] * $factor * 1e12
    let conversion_mv = $currents[$index] * $factor * $resistance * 1e3
    echo isc_{$index}_pa{$suffix} = $&isc_pa
    echo conversion_{$index}_mv{$suffix} = $&conversion_mv
    set conversions = ( $conversions $&conversion_mv )
  end
  let law_ratio = $conversions[1] / $law
  echo law_ratio{$suffix} = $&law_ratio

* amplitude for a 3 mV output, log-log between the amplitudes around it
  set found = 0
  foreach lower 1 2
    let next = $lower + 1
    set upper = $&next
    let bracket = ($conversions[$lower] gt 0) and ($conversions[$lower] le 3) and ($conversions[$upper] ge 3)
    set inside = $&bracket
    if $found = 0
      if $inside = 1
        let slope = ln($amplitudes[$upper] / $amplitudes[$lower]) / ln($conversions[$upper] / $conversions[$lower])
        let amplitude = $amplitudes[$lower] * exp(slope * ln(3 / $conversions[$lower]))
        let amplitude_mv = amplitude * 1e3
        let antenna = amplitude / 10^(28 / 20)
        let sensitivity_dbm = 10 * log10(antenna^2 / (2 * 50) / 1m)
        echo amplitude_3mv_mv{$suffix} = $&amplitude_mv
        echo sensitivity_dbm{$suffix} = $&sensitivity_dbm
        set found = 1
      end
    end
  end
end

* ------------------------------------------------------------ step check ---
* The smallest amplitude of the four stages at 64 points a cycle over 32.
* A capacitor element across a diode takes about (2 pi / 32)^2 off the
* figure at 32 points and a quarter of that at 64, which this ratio shows.
* The device's own capacitance takes nothing, but extraction may add such
* elements.
let rf_step_check = $currents4[4] / $currents4[1]
echo rf_step_check = $&rf_step_check
.endc

.end
