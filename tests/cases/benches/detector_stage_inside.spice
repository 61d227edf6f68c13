* ============================================================================
* detector_stage_inside.spice  Stand-in stage, 3 mV just below 16 mV
* ============================================================================

* Coupling 30 / 44.51, so four stages give 3.03 mV at 16 mV on RF_IN
.subckt rectifier_stage IN OUT CB VSS
D1  IN  OUT  stand_in
C1  OUT CB   30f
C2  OUT VSS  14.51f
.model stand_in d is=7.7595e-11 n=1.5 cjo=0
.ends rectifier_stage
