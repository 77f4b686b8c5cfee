* guard_ring_half
.subckt guard_ring_half ring
.ends
