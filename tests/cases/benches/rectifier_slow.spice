* ============================================================================
* rectifier_slow.spice  Stand-in stage just outside five stages
* ============================================================================

* Stand-in stage: ideal diode and linear capacitors, section time constant
* 20.1 us, so five stages miss 200 us
.subckt rectifier_stage IN OUT CB VSS
D1  IN  OUT  stand_in
C1  OUT CB   30f
C2  OUT VSS  10f
.model stand_in d is=7.7209e-11 n=1.5
.ends rectifier_stage
