* ============================================================================
* loop_a.spice  Netlist that includes a netlist that includes it
* ============================================================================

.include loop_b.spice
