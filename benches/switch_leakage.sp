* Switch leakage probe: off lv NMOS against channel length, V_CAL at 50 mV
.lib cornerMOSlv.lib mos_tt

.param len = 0.13u

vdd    vdd   0  0.4
vcal   vcal  0  0.05

* switch from VDD, gate at VSS
xfrom  vdd   0  from  0  sg13_lv_nmos w=0.15u l={len}
vfrom  vcal  from  0

* switch to VSS, gate at VSS
xto    to    0  0     0  sg13_lv_nmos w=0.15u l={len}
vto    vcal  to    0

.control
set num_threads=1
foreach length 0.13u 0.5u 1u 2u 5u
  alterparam len = $length
  reset
  op
  echo "length $length: from VDD $&i(vfrom) A, to VSS $&i(vto) A"
end
.endc

.end
