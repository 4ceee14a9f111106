kit = "sky130"
primitive = "diffpair"

[params]
device = "nfet_01v8"
w = 4.0
l = 1.0
fingers = 4
