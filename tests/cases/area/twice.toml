# Two area rows for one cell
[[spec]]
name = "inv_1_area"
figure = "ecrow__inv_1.area_um2"
max = 5.8608

[[spec]]
name = "inv_1_area_again"
figure = "ecrow__inv_1.area_um2"
max = 6.0
