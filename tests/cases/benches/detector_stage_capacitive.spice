* ============================================================================
* detector_stage_capacitive.spice  Stand-in stage with 5 fF across its diode
* ============================================================================

* The stand-in stage with a linear capacitor across the diode, whose
* displacement current at 433 MHz reaches the ends of the ladder
.subckt rectifier_stage IN OUT CB VSS
D1  IN  OUT  stand_in
C1  OUT CB   30f
C2  OUT VSS  10f
C3  IN  OUT  5f
.model stand_in d is=7.7595e-11 n=1.5 cjo=0
.ends rectifier_stage
