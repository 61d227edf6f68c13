* ============================================================================
* abutment_row.spice  Row of dummy, two pairs and dummy
* ============================================================================

.include ../../leaves/dstage_pair.spice
.include ../../leaves/dstage_dummy.spice

.subckt abutment_row A_IN B_IN A_OUT B_OUT VB1 VB2 VDD VSS
XLEFT   VB1 VB2 VDD VSS                        dstage_dummy
XP1     A_IN   A_MID  B_IN   B_MID  VB1 VB2 VDD VSS  dstage_pair
XP2     A_MID  A_OUT  B_MID  B_OUT  VB1 VB2 VDD VSS  dstage_pair
XRIGHT  VB1 VB2 VDD VSS                        dstage_dummy
.ends abutment_row
