# Two binding rows of the specification, and its stretch rows in the file it includes
include = "tests/cases/datasheet/lowpass_rows.toml"
kind = "analog"
kit = "sky130"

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

# BINDING ROWS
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
