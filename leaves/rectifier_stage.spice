* ============================================================================
* rectifier_stage.spice  Zero-bias rectifier stage of the envelope detector
* ============================================================================

.subckt rectifier_stage IN OUT CB VSS

* diode, anode IN and cathode OUT
XD  IN  IN  OUT VSS sg13_lv_nmos w=2u l=1u

* coupling capacitor, top plate on the stage's node
XC  OUT CB  cap_cmim w=4.1u l=4.1u

.ends rectifier_stage
