[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = "one point two"
temp = 25
