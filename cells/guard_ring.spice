* guard_ring
.subckt guard_ring ring
.ends
