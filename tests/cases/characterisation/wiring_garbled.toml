# Written for the tests: a wiring table cut off in the middle of an entry.
tile = "comb_out_positive"
model = "fixed + per_column * columns"

[[capacitance]]
nets = ["P", "N"
fixed = 1.0
