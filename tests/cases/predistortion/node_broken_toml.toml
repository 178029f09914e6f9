unit = "fF"
[ota
input = 22.4
