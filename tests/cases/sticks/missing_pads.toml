# A diagram without its pads table
name = "case_missing_pads"
sites = 3
pins = {}

[[strips]]
band = "n"
w = 0.42
sticks = "[VGND] MN1:A [Y]"
