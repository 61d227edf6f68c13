* ============================================================================
* tile_path1_wins.spice  Stand-in pair: path 1 shorter, so path 1 wins at V_CAL = 0
* ============================================================================

* Balance point 60 mV ln(10 / 12) = -10.939 mV
.include tile_standin.spice
.subckt vcdl_pair_5 LAUNCH END1 END2 VED VCAL VDD VSS
X1 LAUNCH END1 END2 VED VCAL VDD VSS tile_standin d1=10u d2=12u vg1=60m vg2=60m
.ends vcdl_pair_5
