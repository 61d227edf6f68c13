* ============================================================================
* guard_ring_n.spice  P-tap guard rings around NMOS devices isolated by nBuLay
* ============================================================================

* The rings hold no device: the isolated p-well's p+ tap on VSS, and the
* n-well ring over the nBuLay with its n+ tap on VDD

.subckt guard_ring_n VSS VDD
.ends guard_ring_n

.subckt guard_ring_n_wide VSS VDD
.ends guard_ring_n_wide
