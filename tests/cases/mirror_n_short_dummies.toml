kit = "sky130"
primitive = "mirror"

[params]
device = "nfet_01v8"
w = 1.69
l = 0.17
fingers = 6
ratio = "4/2"
dummies = 3
ring_width = 0.70
