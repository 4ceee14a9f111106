kit = "sky130"
primitive = "transistor"

[params]
device = "nfet_01v8"
w = 5.0
l = 0.5
fingers = 6
dummies = 2
