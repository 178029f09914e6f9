* hand-written rc extraction: branch a is 10 + 20 ohm, branch b two 50 ohm in parallel
.subckt rc_two_branches P N
X0 P__2 N cap_cmim l=2.5u w=2.5u
Rw0 P P__1 10
Rw1 P__1 P__2 20
Rw2 P P__3 50
Rw3 P P__3 50
Cw0 P__2 N 1.0e-15
Cw1 P__3 untied_substrate 0.5e-15
Cw2 P untied_substrate 0.25e-15
Cw3 N untied_substrate 2.0e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends rc_two_branches
