* ============================================================================
* cap_unit.spice  Unit MiM capacitor over a grounded Metal1 shield
* ============================================================================

.subckt cap_unit TOP BOT VSS

XC  TOP BOT cap_cmim w=6u l=6u

.ends cap_unit
