# A diagram cut off inside a table header
name = "case_garbled"
sites = 3
[[strips]
band = "n"
