.subckt lp_cmfb p n sm cmref cmg nb vdd vss
+ itail=2.5u gcm=12u rsense=1meg diode_width=1

* SENSE
rp p sm {rsense}
rn n sm {rsense}

* PAIR
* Half the tail through the diode of two pfet fingers, less gcm for each volt of sm above cmref, and the rest
* from vdd.
xdiode1 cmg cmg vdd vdd sky130_fd_pr__pfet_01v8 w={diode_width} l=2
xdiode2 cmg cmg vdd vdd sky130_fd_pr__pfet_01v8 w={diode_width} l=2
bdiode cmg vss i = {itail/2} - {gcm} * v(sm, cmref)
bsupply vdd vss i = {itail/2} + {gcm} * v(sm, cmref)
.ends lp_cmfb
