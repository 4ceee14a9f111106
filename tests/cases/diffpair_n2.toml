kit = "sky130"
primitive = "diffpair"

[params]
device = "nfet_01v8"
w = 2.0
l = 0.5
fingers = 2
