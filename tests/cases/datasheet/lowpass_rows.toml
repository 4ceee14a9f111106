# STRETCH ROWS
[[spec]]
name = "iip3"
figure = "im3.iip3_ua"
cell = "lowpass"
stretch = true
unit = "uA"
about = "in-band input intercept current per tone, two tones at 300 kHz and 400 kHz"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "noise"
figure = "noise.in_noise_na"
cell = "lowpass"
stretch = true
unit = "nA"
about = "input-referred noise current, integrated from 10 kHz to 1 MHz"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "area"
figure = "lowpass.area_um2"
stretch = true
max = 50000
unit = "um2"
about = "bounding box of the whole block, guard rings included"
