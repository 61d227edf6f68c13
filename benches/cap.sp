* Capacitor bench: unit MiM and the parasitics of both plates to the shield
.lib cornerCAP.lib cap_typ
.include ../leaves/cap_unit.spice

.param vdd = 0.4

* Three units, each driven on other plates, separate the three
* capacitances: top to bottom, top to shield and bottom to shield.
vtop    top1   0  dc 0 ac 1
xtop    top1   0     0  cap_unit
vbot    bot2   0  dc 0 ac 1
xbot    0      bot2  0  cap_unit
vboth   both3  0  dc 0 ac 1
xboth   both3  both3 0  cap_unit

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1meg
let y_top = -imag(i(vtop)) / omega
let y_bot = -imag(i(vbot)) / omega
let y_both = -imag(i(vboth)) / omega
let c_mim_ff = (y_top + y_bot - y_both) / 2 * 1e15
let c_top_ff = (y_top - y_bot + y_both) / 2 * 1e15
let c_bottom_ff = (y_bot + y_both - y_top) / 2 * 1e15

* kit density 1.5 fF/um2 and 0.04 fF/um of edge, on the drawn 6 x 6 um
let hand_ff = 1.5 * 36 + 0.04 * 24
let hand_ratio = c_mim_ff / hand_ff
let top_share = c_top_ff / c_mim_ff
let bottom_share = c_bottom_ff / c_mim_ff
echo c_mim_ff = $&c_mim_ff
echo c_top_ff = $&c_top_ff
echo c_bottom_ff = $&c_bottom_ff
echo hand_ff = $&hand_ff
echo hand_ratio = $&hand_ratio
echo top_share = $&top_share
echo bottom_share = $&bottom_share
.endc

.end
