# An area row without a bound
[[spec]]
name = "inv_1_area"
figure = "ecrow__inv_1.area_um2"
unit = "um2"
