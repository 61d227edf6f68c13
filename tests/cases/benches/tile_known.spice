* ============================================================================
* tile_known.spice  Stand-in pair: path 1 20 % longer, equal gains
* ============================================================================

* Balance point 60 mV ln(1.2) = 10.939 mV; gain 1.7090 %/mV on both lines
.include tile_standin.spice
.subckt vcdl_pair_5 LAUNCH END1 END2 VED VCAL VDD VSS
X1 LAUNCH END1 END2 VED VCAL VDD VSS tile_standin d1=12u d2=10u vg1=60m vg2=60m
.ends vcdl_pair_5
