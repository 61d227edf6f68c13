* ============================================================================
* rectifier_rf_gain_inside.spice  Stand-in stage just inside the RF maximum
* ============================================================================

* Stand-in stage whose diode sees each terminal through a divider of two
* 1 Mohm resistors, which passes half of the swing at 10 kHz. At 433 MHz the
* 5.216 fF and 4.784 fF capacitors divide instead, so the RF conversion is
* about 1.09 times the quasi-static one.
.subckt rectifier_stage IN OUT CB VSS
R1  IN  A    1meg
C1  IN  A    5.216f
R2  A   VSS  1meg
C2  A   VSS  4.784f
D1  A   K    stand_in
R3  OUT K    1meg
C3  OUT K    5.216f
R4  K   VSS  1meg
C4  K   VSS  4.784f
C5  OUT CB   30f
C6  OUT VSS  10f
.model stand_in d is=7.7985e-11 n=1.5
.ends rectifier_stage
