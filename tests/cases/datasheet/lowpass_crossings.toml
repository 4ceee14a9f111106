kind = "analog"
kit = "sky130"

# CROSSINGS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_low_supply"
process = "ff"
vdd = 1.62
temp = 85

[[corner]]
name = "ss_passives_high"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "tt_passives_high"
process = "tt"
vdd = 1.8
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_passives_high"
process = "ff"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_passives_low"
process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "tt_passives_low"
process = "tt"
vdd = 1.8
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_passives_low"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "tt_split_rh_cl"
process = "tt"
vdd = 1.8
temp = 27
res = "high"
cap = "low"

[[corner]]
name = "tt_split_rl_ch"
process = "tt"
vdd = 1.8
temp = 27
res = "low"
cap = "high"

# COPIES OF TWO AC ROWS
[[spec]]
name = "f3db"
figure = "ac.f3db_mhz"
cell = "lowpass"
min = 0.7
max = 1.4
unit = "MHz"
about = "-3 dB frequency of the current gain, 3 dB below the gain at 100 kHz"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "supply"
figure = "ac.idd_ua"
cell = "lowpass"
max = 50
unit = "uA"
about = "supply current drawn from vdd, bias included"
at = {temp = [-40, 27, 85]}
