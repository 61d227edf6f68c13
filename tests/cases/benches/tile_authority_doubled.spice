* ============================================================================
* tile_authority_doubled.spice  Stand-in pair: branch cut twice its delay
* ============================================================================

* The VCDL2 branch current falls by twice the ln(delay) that V_CAL adds, so
* the hand value of the authority reads double.
.include tile_standin.spice
.subckt vcdl_pair_5 LAUNCH END1 END2 VED VCAL VDD VSS
X1 LAUNCH END1 END2 VED VCAL VDD VSS tile_standin d1=12u d2=10u vg1=60m vg2=60m cut=2
.ends vcdl_pair_5
