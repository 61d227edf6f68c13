* ============================================================================
* guard_ring_p.spice  N-tap guard rings around PMOS devices
* ============================================================================

* The rings hold no device: n-well band, n+ tap and Metal1 on VDD

.subckt guard_ring_p VDD
.ends guard_ring_p

.subckt guard_ring_p_wide VDD
.ends guard_ring_p_wide
