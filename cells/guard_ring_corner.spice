* guard_ring_corner
.subckt guard_ring_corner ring
.ends
