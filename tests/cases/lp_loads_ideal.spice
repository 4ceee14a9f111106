.subckt lp_loads inp inn yp yn outp outn pb cmg1 cmg2 vdd
+ iinp=6.25u iinn=6.25u iyp=2.125u iyn=2.125u ioutp=2.5u ioutn=2.5u

iinp vdd inp {iinp}
iinn vdd inn {iinn}
iyp vdd yp {iyp}
iyn vdd yn {iyn}
ioutp vdd outp {ioutp}
ioutn vdd outn {ioutn}
.ends lp_loads
