* ============================================================================
* tile_just_behind.spice  Stand-in pair: path 1 0.5 % longer
* ============================================================================

* Balance point 60 mV ln(1.005) = 0.299 mV
.include tile_standin.spice
.subckt vcdl_pair_5 LAUNCH END1 END2 VED VCAL VDD VSS
X1 LAUNCH END1 END2 VED VCAL VDD VSS tile_standin d1=10.05u d2=10u vg1=60m vg2=60m
.ends vcdl_pair_5
