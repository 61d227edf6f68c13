* ============================================================================
* rectifier_garbled.spice  Rectifier stage netlist cut off mid-line
* ============================================================================

.subckt rectifier_stage IN OUT CB VSS
XD  IN  IN  OUT VSS sg13_lv_nmos w=2u l=1u
XC  OUT CB  cap_cm
