kit = "sky130"
primitive = "mirror"

# The widest finger that the latch-up reach allows in this row; at w = 25.96 um the set failed LU.2 in Magic.
[params]
device = "nfet_01v8"
w = 25.92
l = 2.0
fingers = 4
ratio = 4
