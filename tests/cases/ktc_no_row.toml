# Corners without the kT/C row
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
