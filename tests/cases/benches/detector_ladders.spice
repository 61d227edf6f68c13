* ============================================================================
* detector_ladders.spice  Stand-in ladders of 4 and 20 stages
* ============================================================================

* The tiler's ladders without the include of the stage, which each case
* brings

.subckt detector_4 RF_IN VED VREF VSS
XS1 VREF N1 RF_IN VSS rectifier_stage
XS2 N1 N2 VSS VSS rectifier_stage
XS3 N2 N3 RF_IN VSS rectifier_stage
XS4 N3 VED VSS VSS rectifier_stage
.ends detector_4

.subckt detector_20 RF_IN VED VREF VSS
XS1 VREF N1 RF_IN VSS rectifier_stage
XS2 N1 N2 VSS VSS rectifier_stage
XS3 N2 N3 RF_IN VSS rectifier_stage
XS4 N3 N4 VSS VSS rectifier_stage
XS5 N4 N5 RF_IN VSS rectifier_stage
XS6 N5 N6 VSS VSS rectifier_stage
XS7 N6 N7 RF_IN VSS rectifier_stage
XS8 N7 N8 VSS VSS rectifier_stage
XS9 N8 N9 RF_IN VSS rectifier_stage
XS10 N9 N10 VSS VSS rectifier_stage
XS11 N10 N11 RF_IN VSS rectifier_stage
XS12 N11 N12 VSS VSS rectifier_stage
XS13 N12 N13 RF_IN VSS rectifier_stage
XS14 N13 N14 VSS VSS rectifier_stage
XS15 N14 N15 RF_IN VSS rectifier_stage
XS16 N15 N16 VSS VSS rectifier_stage
XS17 N16 N17 RF_IN VSS rectifier_stage
XS18 N17 N18 VSS VSS rectifier_stage
XS19 N18 N19 RF_IN VSS rectifier_stage
XS20 N19 VED VSS VSS rectifier_stage
.ends detector_20
