# Two gates in series in the n band against one gate in the p band
name = "case_n_wider"
sites = 3
pads = []
pins = {}

[[strips]]
band = "n"
w = 0.42
sticks = "[VGND] MN1:A (n1) MN2:B [Y]"

[[strips]]
band = "p"
w = 0.64
sticks = "[VPWR] MP1:A [Y]"
