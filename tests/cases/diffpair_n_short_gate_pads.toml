kit = "sky130"
primitive = "diffpair"

[params]
device = "nfet_01v8"
w = 2.695
l = 0.17
fingers = 2
dummies = 2
ring_width = 0.605
