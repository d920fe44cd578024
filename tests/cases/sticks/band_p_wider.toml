# One gate in the n band against two gates in series in the p band
name = "case_p_wider"
sites = 3
pads = []
pins = {}

[[strips]]
band = "n"
w = 0.42
sticks = "[VGND] MN1:A [Y]"

[[strips]]
band = "p"
w = 0.64
sticks = "[VPWR] MP1:A (p1) MP2:B [Y]"
