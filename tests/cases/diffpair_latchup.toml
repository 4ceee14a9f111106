kit = "sky130"
primitive = "diffpair"

# The widest finger that the latch-up reach allows in this row; at w = 24.8 um the set failed LU.2 in Magic.
[params]
device = "nfet_01v8"
w = 24.76
l = 2.0
fingers = 8
