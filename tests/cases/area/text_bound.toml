# An area row whose bound is text
[[spec]]
name = "inv_1_area"
figure = "ecrow__inv_1.area_um2"
max = "5.8608"
unit = "um2"
