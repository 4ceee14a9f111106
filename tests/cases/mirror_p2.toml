kit = "sky130"
primitive = "mirror"

[params]
device = "pfet_01v8"
w = 2.0
l = 2.0
fingers = 2
ratio = 2
