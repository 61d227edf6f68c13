* ============================================================================
* tile_vcdl1_steeper.spice  Stand-in pair: VCDL1 gain higher than VCDL2
* ============================================================================

* Balance point 60 mV ln(1.2) = 10.939 mV; K = 10 (exp(3 / 60) - 1) / (12 (exp(3 / 40) - 1)) = 0.5486
.include tile_standin.spice
.subckt vcdl_pair_5 LAUNCH END1 END2 VED VCAL VDD VSS
X1 LAUNCH END1 END2 VED VCAL VDD VSS tile_standin d1=12u d2=10u vg1=40m vg2=60m
.ends vcdl_pair_5
