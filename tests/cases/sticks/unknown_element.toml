# A strip with an element that is neither a contact, a series node nor a gate
name = "case_unknown_element"
sites = 3
pads = []
pins = {}

[[strips]]
band = "n"
w = 0.42
sticks = "[VGND] MN1:A {Y}"
