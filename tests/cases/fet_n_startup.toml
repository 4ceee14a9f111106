kit = "sky130"
primitive = "transistor"

[params]
device = "nfet_01v8"
w = 1.0
l = 4.0
fingers = 1
