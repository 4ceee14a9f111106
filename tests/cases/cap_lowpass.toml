kit = "sky130"
primitive = "caparray"

[params]
w = 9.8
l = 9.8
rows = 6
columns = 8
groups = {c2 = 16, c3 = 32}
split = ["c2", "c3"]
