* ============================================================================
* cap_known.spice  Stand-in unit capacitor with known plates
* ============================================================================

* Stand-in unit with three known, unequal capacitances
.subckt cap_unit TOP BOT VSS
C1  TOP BOT  50f
C2  TOP VSS  2f
C3  BOT VSS  7f
.ends cap_unit
