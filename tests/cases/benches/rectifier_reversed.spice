* ============================================================================
* rectifier_reversed.spice  Stand-in stage with its diode reversed
* ============================================================================

* Stand-in stage with its diode turned round, so OUT falls under RF
.subckt rectifier_stage IN OUT CB VSS
D1  OUT IN   stand_in
C1  OUT CB   30f
C2  OUT VSS  10f
.model stand_in d is=7.7985e-11 n=1.5
.ends rectifier_stage
