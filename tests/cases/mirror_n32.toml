kit = "sky130"
primitive = "mirror"

[params]
device = "nfet_01v8"
w = 1.0
l = 0.5
fingers = 4
ratio = "3/2"
dummies = 2
