kit = "sky130"
primitive = "resarray"

[params]
device = "res_xhigh_po"
w = 0.69
l = 55.0
segments = 6
join = "series"
groups = ["p", "n"]
