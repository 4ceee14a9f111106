kit = "sky130"
primitive = "resarray"

[params]
device = "res_high_po"
w = 0.35
l = 0.51
segments = 2
join = "parallel"
groups = 2
