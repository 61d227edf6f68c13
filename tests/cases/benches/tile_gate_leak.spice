* ============================================================================
* tile_gate_leak.spice  Stand-in pair: 1 pA-class leak into V_CAL
* ============================================================================

* 100 Gohm from VDD, about 3.9 pA into V_CAL at the balance point of
* 10.939 mV, and a delay exponent of 0.9
.include tile_standin.spice
.subckt vcdl_pair_5 LAUNCH END1 END2 VED VCAL VDD VSS
X1 LAUNCH END1 END2 VED VCAL VDD VSS tile_standin d1=12u d2=10u vg1=60m vg2=60m q=0.9 rg=100g
.ends vcdl_pair_5
