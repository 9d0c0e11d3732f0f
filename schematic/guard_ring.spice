* guard_ring: closed p-tap ring, tap, licon, li, mcon and metal1 all round
.subckt guard_ring AVSS
.ends guard_ring
