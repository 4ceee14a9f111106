kit = "sky130"
primitive = "guardring"

[params]
w = 4.0
h = 3.0
kind = "ptap"
