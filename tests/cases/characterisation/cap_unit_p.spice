* cap_unit_p, written for the tests in the form that Magic extracts it
.subckt cap_unit_p P N
X0 P N cap_cmim l=2.5u w=2.5u
Cw0 N P 1.26363e-15
Cw1 N untied_substrate 9.2616e-16
Cw2 P untied_substrate 1.0884e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cap_unit_p
