* ============================================================================
* rectifier_gate_on_out.spice  Rectifier stage with its gate on the cathode
* ============================================================================

.subckt rectifier_stage IN OUT CB VSS
XD  IN  OUT OUT VSS sg13_lv_nmos w=2u l=1u
XC  OUT CB  cap_cmim w=4.1u l=4.1u
.ends rectifier_stage
