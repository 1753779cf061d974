[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
