kit = "sky130"
primitive = "mirror"

[params]
device = "pfet_01v8"
w = 0.42
l = 0.15
fingers = 2
ratio = "1/4"
ring_width = 0.29
