* ============================================================================
* tile_dead_vcal.spice  Stand-in pair: V_CAL moves path 2 by nothing
* ============================================================================

* No balance point: path 2 stays 2 us ahead at every V_CAL
.include tile_standin.spice
.subckt vcdl_pair_5 LAUNCH END1 END2 VED VCAL VDD VSS
X1 LAUNCH END1 END2 VED VCAL VDD VSS tile_standin d1=12u d2=10u vg1=60m vg2=1e9
.ends vcdl_pair_5
