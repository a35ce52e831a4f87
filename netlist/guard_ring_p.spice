* guard_ring_p
.subckt guard_ring_p VSS width=10u height=10u
.ends
