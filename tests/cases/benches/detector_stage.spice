* ============================================================================
* detector_stage.spice  Stand-in stage with a 2 nS junction diode
* ============================================================================

* Junction diode of 2 nS at zero bias and linear capacitors, section time
* constant 20 us and coupling 0.75
.subckt rectifier_stage IN OUT CB VSS
D1  IN  OUT  stand_in
C1  OUT CB   30f
C2  OUT VSS  10f
.model stand_in d is=7.7595e-11 n=1.5 cjo=0
.ends rectifier_stage
