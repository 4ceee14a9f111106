kind = "analog"
kit = "sky130"

# Test input: a drive study with wire resistance at ss_passives_high alone, which the second study of
# tests/test_datasheet.py names as its configuration.

[library]
cells = ["lowpass"]
layout = "build/gds/lowpass.gds"
schematic = "build/spice/lowpass.spice"
parasitics = "rc"

[spice]
init = ["set num_threads=1", "unset ng_nomodcheck"]

# CORNERS
# signoff asks for a typical corner and two extremes; the study runs at ss_passives_high alone.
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

# BENCH
[[bench]]
name = "drive"
deck = "benches/drive.sp"

# THE SPECIFICATION'S AC ROWS ON THE DRIVE BENCH

[[spec]]
name = "drive_f3db"
figure = "drive.f3db_mhz"
cell = "lowpass"
min = 0.7
max = 1.4
unit = "MHz"
about = "-3 dB frequency of the current gain over the Norton current, 3 dB below the gain at 100 kHz"
at = {temp = [-40]}
corners = ["ss_passives_high"]
reason = "test input at one corner"

[[spec]]
name = "drive_gain"
figure = "drive.gain_db"
cell = "lowpass"
min = -1.5
max = 1.5
unit = "dB"
about = "passband current gain, out over the Norton current, at 10 kHz, 100 kHz and 300 kHz"
at = {temp = [-40]}
corners = ["ss_passives_high"]
reason = "test input at one corner"

[[spec]]
name = "drive_attenuation"
figure = "drive.atten10m_db"
cell = "lowpass"
min = 30
unit = "dB"
about = "attenuation at 10 MHz, below the gain at 100 kHz"
at = {temp = [-40]}
corners = ["ss_passives_high"]
reason = "test input at one corner"

[[spec]]
name = "drive_supply"
figure = "drive.idd_ua"
cell = "lowpass"
max = 50
unit = "uA"
about = "supply current drawn from vdd, bias included"
at = {temp = [-40]}
corners = ["ss_passives_high"]
reason = "test input at one corner"

[[spec]]
name = "drive_zin"
figure = "drive.zin100k_kohm"
cell = "lowpass"
max = 5
unit = "kOhm"
about = "single-side input impedance at 100 kHz over the current that enters the block"
at = {temp = [-40]}
corners = ["ss_passives_high"]
reason = "test input at one corner"
