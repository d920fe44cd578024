# The inverter with one more contacted column and gate in each band, still in three sites
name = "case_inverter_wide"
sites = 3

[[strips]]
band = "n"
w = 0.42
sticks = "[VGND] MN1:A [Y] MN2:A [VGND]"

[[strips]]
band = "p"
w = 0.64
sticks = "[VPWR] MP1:A [Y] MP2:A [VPWR]"

[[pads]]
gates = "MN1 MP1"
track = 1

[[pads]]
gates = "MN2 MP2"
track = 2

[pins]
A = { direction = "input", track = 1 }
Y = { direction = "output", track = 2 }
