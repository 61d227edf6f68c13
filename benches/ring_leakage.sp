* Ring leakage probe: junctions of the isolated p-well at 0.4 V
.lib cornerDIO.lib dio_tt

* The kit's isolbox takes the outer size of the n-well ring
.param width  = 14u
.param height = 12u
.option gmin=1e-18

vdd    vdd   0  0.4
vwell  well  0  0
vsub   sub   0  0
xbox   well  vdd  sub  isolbox w={width} l={height}

.control
set num_threads=1
op
echo "supply $&i(vdd) A, isolated well $&i(vwell) A, substrate $&i(vsub) A"
.endc

.end
