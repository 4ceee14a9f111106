kit = "sky130"
primitive = "mirror"

[params]
device = "nfet_01v8"
w = 0.865
l = 0.165
fingers = 2
ratio = "4/2"
dummies = 3
ring_width = 0.31
