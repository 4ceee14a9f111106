kit = "sky130"
primitive = "transistor"

[params]
device = "pfet_01v8"
w = 0.42
l = 0.15
fingers = 2
