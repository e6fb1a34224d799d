# Limits file with a corner and no spec rows
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
