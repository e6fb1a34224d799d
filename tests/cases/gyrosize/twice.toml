# Limits file with a key given twice
[[corner]]
name = "tt"
vdd = 1.2
vdd = 1.3
