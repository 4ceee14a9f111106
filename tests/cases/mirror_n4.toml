kit = "sky130"
primitive = "mirror"

[params]
device = "nfet_01v8"
w = 2.0
l = 1.0
fingers = 2
ratio = 4
