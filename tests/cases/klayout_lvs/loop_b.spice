* ============================================================================
* loop_b.spice  Second half of an include loop
* ============================================================================

.include loop_a.spice
