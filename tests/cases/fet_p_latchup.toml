kit = "sky130"
primitive = "transistor"

# The widest finger that the latch-up reach allows in this row; at w = 30.56 um the set failed LU.3 in Magic.
[params]
device = "pfet_01v8"
w = 25.705
l = 2.19
fingers = 16
dummies = 4
ring_width = 0.605
