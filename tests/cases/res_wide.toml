kit = "sky130"
primitive = "resarray"

[params]
device = "res_xhigh_po"
w = 5.73
l = 2.0
segments = 3
join = "series"
groups = ["r"]
dummies = 2
ring_width = 0.29
