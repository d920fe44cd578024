# A gate written without the net that drives it
name = "case_gate_without_net"
sites = 3
pads = []
pins = {}

[[strips]]
band = "n"
w = 0.42
sticks = "[VGND] MN1: [Y]"
