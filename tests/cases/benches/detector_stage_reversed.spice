* ============================================================================
* detector_stage_reversed.spice  Stand-in stage with its diode reversed
* ============================================================================

* The stand-in stage turned round, so the ladder's output falls under RF
.subckt rectifier_stage IN OUT CB VSS
D1  OUT IN   stand_in
C1  OUT CB   30f
C2  OUT VSS  10f
.model stand_in d is=7.7595e-11 n=1.5 cjo=0
.ends rectifier_stage
