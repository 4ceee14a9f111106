kit = "sky130"
primitive = "diffpair"

[params]
device = "pfet_01v8"
w = 0.42
l = 0.15
fingers = 6
dummies = 2
ring_width = 0.29
