* ============================================================================
* cap_array_garbled.spice  Garbled stand-in arrays
* ============================================================================

* The first subcircuit is never closed and a card is cut short
.subckt cap_array_11x11 S H BOT VSS
C1  S   BOT
.subckt cap_array_5x6 S H BOT VSS
C1  S   BOT  500f
.ends cap_array_5x6
