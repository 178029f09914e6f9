# node 1 of ellip3 as a test node: 2.464 pF half-circuit, two OTA inputs
# and three OTA outputs at the starting candidate's port capacitances
unit = "fF"

[ota]
input = 22.4
output = 119.0

[[node]]
name = "node_1"
requested = 2464.0
row_width = 12
inputs = -1
outputs = 3
load = 0.0
