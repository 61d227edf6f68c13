* ============================================================================
* rectifier_rf_loss_outside.spice  Stand-in stage just outside the RF minimum
* ============================================================================

* Stand-in stage whose diode sees each terminal through a divider of two
* 1 Mohm resistors, which passes half of the swing at 10 kHz. At 433 MHz the
* 4.711 fF and 5.289 fF capacitors divide instead, so the RF conversion is
* about 0.89 times the quasi-static one.
.subckt rectifier_stage IN OUT CB VSS
R1  IN  A    1meg
C1  IN  A    4.711f
R2  A   VSS  1meg
C2  A   VSS  5.289f
D1  A   K    stand_in
R3  OUT K    1meg
C3  OUT K    4.711f
R4  K   VSS  1meg
C4  K   VSS  5.289f
C5  OUT CB   30f
C6  OUT VSS  10f
.model stand_in d is=7.7985e-11 n=1.5
.ends rectifier_stage
