* ============================================================================
* garbled.spice  Garbled stand-in cells for the bench tests
* ============================================================================

* Garbled stand-in: the subcircuit is never closed and a card is cut short
.subckt cap_unit TOP BOT VSS
C1  TOP BOT
.subckt pd_flop D CK Q VDD VSS
.subckt rectifier_stage IN OUT CB VSS
D1  IN
.subckt vcdl_pair_5 LAUNCH END1 END2 VED VCAL VDD VSS
B1  VSS R1  i =
.subckt detector_4 RF_IN VED VREF VSS
XS1 VREF N1 RF_IN
