* ============================================================================
* rectifier_depletion.spice  Stand-in stage with a depletion capacitance
* ============================================================================

* Stand-in stage of rectifier_fast.spice with 5 fF of depletion capacitance
* on the diode, which carries displacement current at 433 MHz and rectifies
* none
.subckt rectifier_stage IN OUT CB VSS
D1  IN  OUT  stand_in
C1  OUT CB   30f
C2  OUT VSS  10f
.model stand_in d is=7.7985e-11 n=1.5 cjo=5f
.ends rectifier_stage
