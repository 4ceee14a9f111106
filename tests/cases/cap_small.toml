kit = "sky130"
primitive = "caparray"

[params]
w = 5.0
l = 5.0
rows = 2
columns = 2
groups = {a = 2, b = 2}
