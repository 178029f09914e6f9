# a tile table as make characterise writes it, kept as a test input
tile = "cap_unit_p"
extraction = "signoff extract signoff/tiles.toml cap_unit_p"
parasitics = "c"

[[capacitance]]
nets = ["P", "N"]
value = 1.2636
unit = "fF"

[[capacitance]]
nets = ["P", "VSS"]
value = 1.0884
unit = "fF"

[[capacitance]]
nets = ["N", "GND"]
value = 0.9262
unit = "fF"
