kind = "analog"
kit = "sky130"

[library]
parasitics = "rc"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 27

[[corner]]
name = "ss_passives_high"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "f3db_centre"
figure = "ac.f3db_mhz"
cell = "lowpass"
min = 0.98505
max = 0.99495
unit = "MHz"
about = "-3 dB frequency of the extracted netlist with wire resistance at tt and 27 C, within 0.5 % of 0.990 MHz"
corners = ["tt"]
reason = "the centring of the MIM unit is a nominal figure; the corners and temperatures are held by the f3db rows"

[[spec]]
name = "f3db_binding_crossing"
figure = "ac.f3db_mhz"
cell = "lowpass"
min = 0.7
max = 1.4
unit = "MHz"
about = "-3 dB frequency with wire resistance at the crossing that binds the window, the specification's f3db limits"
corners = ["ss_passives_high"]
reason = "the other corners and crossings are held with capacitance only, where the wires' resistance moves f3db by under a tenth of its margin"
