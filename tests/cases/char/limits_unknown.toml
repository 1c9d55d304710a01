[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 25
voltage = 1.2
