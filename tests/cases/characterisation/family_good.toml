# an array family table as make characterise writes it, kept as a test input
family = "cap_array"
model = "fixed + per_row * rows + per_column * columns + per_site * rows * columns + per_unit_p * units_p + per_unit_n * units_n"
cells = ["cap_array_n126_w12", "cap_array_n16_w4", "cap_array_n24_w6", "cap_array_n40_w8", "cap_array_n60_w12", "cap_array_n7_w4", "cap_array_n8_w4", "cap_array_n9_w4", "cap_unit_n", "cap_unit_p"]

[[capacitance]]
nets = ["P", "N"]
fixed = -0.0328
per_row = -0.7720
per_column = -0.5279
per_site = 0.8036
per_unit_p = 1.8447
per_unit_n = 1.7067
worst_residual = 0.0906
worst_cell = "cap_array_n7_w4"
unit = "fF"

[[capacitance]]
nets = ["P", "VSS"]
fixed = -0.0216
per_row = 0.4685
per_column = 0.3055
per_site = 0.1701
per_unit_p = 0.1683
per_unit_n = 0.0084
worst_residual = -0.0158
worst_cell = "cap_array_n8_w4"
unit = "fF"

[[capacitance]]
nets = ["N", "VSS"]
fixed = -0.0230
per_row = 0.4672
per_column = 0.3093
per_site = 0.1801
per_unit_p = -0.0121
per_unit_n = 0.1678
worst_residual = 0.0129
worst_cell = "cap_unit_n"
unit = "fF"

[[series]]
quantity = "resistance"
frequency = 10.0000
frequency_unit = "MHz"
fixed = 8.5146
per_row = -0.3676
per_column = -0.4054
per_site = -0.3915
per_unit_p = 0.9835
per_unit_n = -0.0391
worst_residual = 2.2646
worst_cell = "cap_array_n4_w4"
unit = "ohm"

[[series]]
quantity = "phase"
frequency = 10.0000
frequency_unit = "MHz"
fixed = 0.4296
per_row = -0.3538
per_column = -0.1215
per_site = 0.1307
per_unit_p = 0.2957
per_unit_n = 0.1538
worst_residual = 1.0172
worst_cell = "cap_array_n40_w8"
unit = "mdeg"
