.subckt lp_cmfb p n sm cmref cmg nb vdd vss
+ itail=2.5u gcm=12u rsense_p=1.04meg rsense_n=1.04meg diode_width=1

* SENSE
rp p sm {rsense_p}
rn n sm {rsense_n}

* PAIR
* Half the tail through the diode of two pfet fingers, less gcm for each volt of sm above cmref, and the rest
* from vdd.
xdiode1 cmg cmg vdd vdd sky130_fd_pr__pfet_01v8 w={diode_width} l=2
xdiode2 cmg cmg vdd vdd sky130_fd_pr__pfet_01v8 w={diode_width} l=2
bdiode cmg vss i = {itail/2} - {gcm} * v(sm, cmref)
bsupply vdd vss i = {itail/2} + {gcm} * v(sm, cmref)
.ends lp_cmfb
