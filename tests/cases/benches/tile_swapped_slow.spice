* ============================================================================
* tile_swapped_slow.spice  Stand-in pair: tuning inputs swapped, wide authority
* ============================================================================

* V_CAL tunes path 1 with an authority of 4 in ln(delay), so at V_top path
* 1 would take 12 us e^4 = 655 us and never arrives within the clock
.include tile_standin.spice
.subckt vcdl_pair_5 LAUNCH END1 END2 VED VCAL VDD VSS
X1 LAUNCH END1 END2 VCAL VED VDD VSS tile_standin d1=12u d2=10u vg1=60m vg2=60m atop=4
.ends vcdl_pair_5
