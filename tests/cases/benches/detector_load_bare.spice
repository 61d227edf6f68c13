* ============================================================================
* detector_load_bare.spice  Stand-in VCDL pair without capacitance
* ============================================================================

* Only VED is used: 0.5 pA of gate current into the node
.subckt vcdl_pair_5 LAUNCH END1 END2 VED VCAL VDD VSS
IL  VSS  VED  0.5p
R1  END1 VSS  1meg
R2  END2 VSS  1meg
.ends vcdl_pair_5
