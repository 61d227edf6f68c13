* ============================================================================
* dstage_single.spice  Single-line delay stage
* ============================================================================

* The VB2 rail passes through the cell and reaches no device.
.subckt dstage_single IN OUT VB1 VB2 VDD VSS
XMP  X    IN   VDD  VDD sg13_lv_pmos w=0.3u l=1u
XMN  X    IN   S    VSS sg13_lv_nmos w=0.3u l=0.5u
XMS  S    VB1  VSS  VSS sg13_lv_nmos w=2u l=4u
XIP  OUT  X    VDD  VDD sg13_lv_pmos w=1u   l=2u
XIN  OUT  X    VSS  VSS sg13_lv_nmos w=1u   l=2u
.ends dstage_single
