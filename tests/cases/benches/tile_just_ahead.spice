* ============================================================================
* tile_just_ahead.spice  Stand-in pair: path 1 0.5 % shorter
* ============================================================================

* Balance point 60 mV ln(0.995) = -0.301 mV
.include tile_standin.spice
.subckt vcdl_pair_5 LAUNCH END1 END2 VED VCAL VDD VSS
X1 LAUNCH END1 END2 VED VCAL VDD VSS tile_standin d1=9.95u d2=10u vg1=60m vg2=60m
.ends vcdl_pair_5
