# Inverter in three sites, the smallest diagram that fits
name = "case_inverter"
sites = 3
about = "Y = !A"

[[strips]]
band = "n"
w = 0.42
at = 0.185
sticks = "[VGND] MN1:A [Y]"

[[strips]]
band = "p"
w = 0.64
sticks = "[VPWR] MP1:A [Y]"

[[pads]]
gates = "MN1 MP1"
track = 1

[pins]
A = { direction = "input", track = 1 }
Y = { direction = "output", track = 2 }
