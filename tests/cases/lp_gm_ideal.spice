.subckt lp_gm d1 d2 g1 g2 nb vss
+ gm=55.44u itail=4.94u

* Each side sinks half the tail and gm/2 of the differential input, so one side's gm is gm.
bside1 d1 vss i = {itail/2} + {gm/2} * v(g1, g2)
bside2 d2 vss i = {itail/2} - {gm/2} * v(g1, g2)
.ends lp_gm
