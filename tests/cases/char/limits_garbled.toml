[[corner]]
name = "typical"
process = "tt"
vdd = 1.2V
temp = 25
