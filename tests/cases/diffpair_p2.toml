kit = "sky130"
primitive = "diffpair"

[params]
device = "pfet_01v8"
w = 2.0
l = 0.5
fingers = 2
