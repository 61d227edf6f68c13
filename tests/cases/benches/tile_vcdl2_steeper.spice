* ============================================================================
* tile_vcdl2_steeper.spice  Stand-in pair: VCDL2 gain higher than VCDL1
* ============================================================================

* Balance point 40 mV ln(1.2) = 7.293 mV; K = 10 (exp(3 / 40) - 1) / (12 (exp(3 / 60) - 1)) = 1.2659
.include tile_standin.spice
.subckt vcdl_pair_5 LAUNCH END1 END2 VED VCAL VDD VSS
X1 LAUNCH END1 END2 VED VCAL VDD VSS tile_standin d1=12u d2=10u vg1=60m vg2=40m
.ends vcdl_pair_5
