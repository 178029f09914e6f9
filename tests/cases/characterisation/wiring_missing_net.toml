# Written for the tests: a wiring table without its N to VSS entry.
tile = "comb_out_positive"
model = "fixed + per_column * columns"

[[capacitance]]
nets = ["P", "N"]
fixed = 1.0
per_column = 0.7
unit = "fF"

[[capacitance]]
nets = ["P", "VSS"]
fixed = 0.2
per_column = 0.2
unit = "fF"
