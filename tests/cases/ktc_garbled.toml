# A limits file cut off in the middle of a row
[[corner]]
name = "tt
temp = 27
