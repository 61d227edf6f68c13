* ============================================================================
* cap_array_known.spice  Stand-in arrays with known, unequal capacitances
* ============================================================================

* C_s below C_H, as in the integrator
.subckt cap_array_11x11 S H BOT VSS
C1  S   BOT  60f
C2  H   BOT  4400f
C3  S   H    3f
C4  S   VSS  2f
C5  H   VSS  5f
C6  BOT VSS  100f
.ends cap_array_11x11

* C_s above C_H, and the parasitics in the other order
.subckt cap_array_5x6 S H BOT VSS
C1  S   BOT  500f
C2  H   BOT  100f
C3  S   H    7f
C4  S   VSS  23f
C5  H   VSS  11f
C6  BOT VSS  17f
.ends cap_array_5x6
