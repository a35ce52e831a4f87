* guard_ring_n
.subckt guard_ring_n VDD width=10u height=10u
.ends
