.subckt lp_bias nb pb cmref vdd vss
+ inb=2.5u ipb=2.5u vcmref=0.934 nb_width=2 pb_width=1

* Each current in a diode of its own, a unit nfet on nb and four pfet fingers on pb, as in the part.
inb vdd nb {inb}
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w={nb_width} l=4
ipb pb vss {ipb}
xpb1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w={pb_width} l=2
xpb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w={pb_width} l=2
xpb3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w={pb_width} l=2
xpb4 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w={pb_width} l=2
vcmref cmref vss {vcmref}
.ends lp_bias
