* ============================================================================
* tile_swapped.spice  Stand-in pair with its tuning inputs swapped
* ============================================================================

* V_ED tunes path 2 and V_CAL path 1, so path 1 has no gain from V_ED and
* raising V_CAL widens the lead of path 2
.include tile_standin.spice
.subckt vcdl_pair_5 LAUNCH END1 END2 VED VCAL VDD VSS
X1 LAUNCH END1 END2 VCAL VED VDD VSS tile_standin d1=12u d2=10u vg1=60m vg2=60m
.ends vcdl_pair_5
