# Area rows with a broken table header
[[spec]
name = "inv_1_area"
