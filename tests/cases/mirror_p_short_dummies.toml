kit = "sky130"
primitive = "mirror"

[params]
device = "pfet_01v8"
w = 3.495
l = 0.15
fingers = 4
ratio = "1/4"
dummies = 3
ring_width = 0.505
