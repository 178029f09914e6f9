# Written for the tests: a wiring table whose P to N entry has no per_column term.
tile = "comb_out_positive"
model = "fixed + per_column * columns"

[[capacitance]]
nets = ["P", "N"]
fixed = 1.0
unit = "fF"

[[capacitance]]
nets = ["P", "VSS"]
fixed = 0.2
per_column = 0.2
unit = "fF"

[[capacitance]]
nets = ["N", "VSS"]
fixed = 0.2
per_column = 0.2
unit = "fF"
