* ============================================================================
* rectifier_narrow.spice  Rectifier stage with its diode 5 % narrower
* ============================================================================

.subckt rectifier_stage IN OUT CB VSS
XD  IN  IN  OUT VSS sg13_lv_nmos w=1.9u l=1u
XC  OUT CB  cap_cmim w=4.1u l=4.1u
.ends rectifier_stage
