* Rectifier bench: conductance, section time constant and conversion of one stage
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../leaves/rectifier_stage.spice

* abstol reaches the femtoampere curvature of the diode at +-2 mV. The
* rectified current at 433 MHz needs reltol=1e-6, and at 1e-4 it comes out
* 64 % low at tt.
.option reltol=1e-6 abstol=1e-18

.param vdd    = 0.4
.param freq   = 433e6
.param anode  = 0
.param cathode = 0

* ----------------------------------------------------------------- stage ---
* In a ladder every other node is coupled to RF_IN and the rest to VSS,
* so each diode sees the coupled swing at its anode or at its cathode.
* The bench sets that swing on one side and holds the other at 0 V.
vin   in   0  dc 0 ac 0 sin(0 {anode} {freq})
vout  out  0  dc 0 ac 0 sin(0 {cathode} {freq})
vrf   cb   0  dc 0 ac 0
xdut  in out cb 0 rectifier_stage

* a ladder node on its own: one stage coupled to RF, and the anode of the
* next stage, whose capacitor is shorted
vcouple  rf    0  dc 0 ac 1
xcouple  0 node rf 0 rectifier_stage
xnext    node 0 0 0 rectifier_stage

.control
set num_threads=1

* Values that outlive an analysis are kept in shell variables, because
* each analysis starts a plot of its own.
* ------------------------------------------------- zero-bias conductance ---
* diode current at +-2 mV from each side: the odd part gives the
* conductance, the even part the square-law coefficient of that side
alter vin dc = 2m
op
set anode_forward = $&i(vout)
alter vin dc = -2m
op
set anode_reverse = $&i(vout)
alter vin dc = 0
alter vout dc = -2m
op
set cathode_forward = $&i(vout)
alter vout dc = 2m
op
set cathode_reverse = $&i(vout)
alter vout dc = 0
let g0 = ($anode_forward - $anode_reverse) / 4m
let g2_anode = ($anode_forward + $anode_reverse) / 8e-6
let g2_cathode = ($cathode_forward + $cathode_reverse) / 8e-6
set g0 = $&g0
let g0_ns = g0 * 1e9
echo g0_ns = $&g0_ns

* Benches run at 27 C
let vt = boltz * 300.15 / echarge
set vt = $&vt
let n_anode = g0 / (2 * g2_anode * $vt)
let n_cathode = g0 / (2 * g2_cathode * $vt)
set n_anode = $&n_anode
set n_cathode = $&n_cathode
echo n_anode = $&n_anode
echo n_cathode = $&n_cathode

* -------------------------------------------------------- capacitance ---
* A ladder node holds one coupling capacitor, the cathode of one diode
* and the anode of the next, so a section takes the node and the anode.
alter vout ac = 1
ac lin 1 1k 1k
let c_node = -imag(i(vout)) / (2 * pi * 1k)
set c_node = $&c_node
alter vout ac = 0
alter vin ac = 1
ac lin 1 1k 1k
let c_anode = -imag(i(vin)) / (2 * pi * 1k)
set c_anode = $&c_anode
alter vin ac = 0
let c_section = $c_node + $c_anode
let c_ff = c_section * 1e15
let tau_us = c_section / $g0 * 1e6
echo c_ff = $&c_ff
echo tau_us = $&tau_us

* ------------------------------------------------------ ladder settling ---
* dominant time constant of an N-section ladder, about 0.4 N^2 sections
let ladder4_us = 0.4 * 16 * tau_us
let ladder20_us = 0.4 * 400 * tau_us
let largest_stages = min(floor(sqrt(200 / (0.4 * tau_us))), 20)
echo ladder4_us = $&ladder4_us
echo ladder20_us = $&ladder20_us
echo largest_stages = $&largest_stages

* -------------------------------------------------------------- coupling ---
* RF swing of a ladder node over the drive
ac lin 1 433e6 433e6
let coupling = mag(v(node))
set coupling = $&coupling
echo coupling = $&coupling

* --------------------------------------------------------- RF conversion ---
* Conversion is the rectified short-circuit current of both sides over the
* conductance, from the charge through the cathode source between cycles 20
* and 40. At 433 MHz the displacement charge of the node swings by
* thousands of times the rectified charge, so each case runs at plus and
* minus the swing and the two are averaged. The displacement part changes
* sign with the swing and the rectified part does not.
set index = 0
foreach amplitude 2m 5m 10m
  let index = $index + 1
  set index = $&index
  let swing = $coupling * $amplitude
  let inverse = -swing
  set swing = $&swing
  set inverse = $&inverse
  foreach frequency 433e6 10e3
    alterparam freq = $frequency
    let period = 1 / $frequency
    let step = period / 64
    let start = 20 * period
    let finish = 40 * period
    let stop = 41 * period
    set step = $&step
    set start = $&start
    set finish = $&finish
    set stop = $&stop
    set currents = ( )
    foreach side anode cathode
      foreach drive $swing $inverse
        alterparam anode = 0
        alterparam cathode = 0
        alterparam $side = $drive
        reset
        tran $step $stop 0 $step
        let charge = integ(i(vout))
        meas tran charge_start find charge at=$start
        meas tran charge_finish find charge at=$finish
        let rectified = (charge_finish - charge_start) / ($finish - $start)
        set currents = ( $currents $&rectified )
        destroy
      end
    end

    * A failed run leaves the list short, so the sum fails and no figure is
    * printed. The results are unset after use to avoid printing stale ones.
    let isc_pa = ($currents[1] + $currents[2] + $currents[3] + $currents[4]) / 4 * 1e12
    let conversion_uv = isc_pa / $g0 * 1e-6
    if $frequency = 10e3
      echo conversion_{$index}_uv = $&conversion_uv
      if $index = 1
        set qs_conversion = $&conversion_uv
      end
    else
      echo isc_{$index}_pa = $&isc_pa
      echo rf_conversion_{$index}_uv = $&conversion_uv
      if $index = 1
        set conversion = $&conversion_uv
        set small = $swing
      end
    end
    unlet isc_pa conversion_uv
  end
end
rusage trantime

* ---------------------------------------------------- square-law check ---
* A^2 / (4 n V_T) of each side at the smallest swing, averaged, against
* the quasi-static conversion
let law_uv = $small^2 / (8 * $vt) * (1 / $n_anode + 1 / $n_cathode) * 1e6
let conversion_ratio = $qs_conversion / law_uv
let rf_excess = $conversion / $qs_conversion
echo law_uv = $&law_uv
echo conversion_ratio = $&conversion_ratio
echo rf_excess = $&rf_excess
.endc

.end
