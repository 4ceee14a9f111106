lp_cmfb common-mode transconductance, from the sensed common mode to the current of one controlled load

vsupply vdd 0 {vdd}
xdut cm cm sm cmref cmg nb vdd 0 lp_cmfb

* TAIL BIAS
* A unit nfet diode of the size of lp_bias's nb diode, fed the unit current of the sizing.
ibias vdd nb 2.5u
xdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4

* REFERENCE AND COMMON MODE
* Both sensed nodes and the reference at the block's common mode at tt and 27 C, and 1 V of common-mode drive in
* the ac analysis.
vref cmref 0 0.934
vcm cm 0 dc 0.934 ac 1

* CONTROLLED LOAD
* Two pfet fingers on cmg like lp_pctl2, one controlled load of an input node, drain held at the common mode.
xload1 load cmg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
xload2 load cmg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
vload load 0 0.934

.control
op
let iload_ua = 1e6 * i(vload)
* The supply feeds the bench's diode, both sides of the pair and the copy.
let itail_ua = -1e6 * i(vsupply) - 2.5 - iload_ua
echo "iload_ua = $&iload_ua"
echo "itail_ua = $&itail_ua"

ac lin 1 1k 1k
let gcm_us = -1e6 * real(i(vload))
echo "gcm_us = $&gcm_us"
.endc
.end
