# STRETCH ROWS
[[spec]]
name = "noise"
figure = "noise.in_noise_na"
cell = "lowpass"
stretch = true
unit = "nA"
about = "input-referred noise current, integrated from 10 kHz to 1 MHz"
corners = ["tt"]
reason = "a short case"
at = {temp = [27]}
