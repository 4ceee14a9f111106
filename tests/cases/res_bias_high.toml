kit = "sky130"
primitive = "resarray"

[params]
device = "res_high_po"
w = 1.41
l = 42.0
segments = 4
join = "series"
groups = 1
