lp_cmfb common-mode transconductance, from the sensed common mode to the current of one controlled load, and each sense resistor

vsupply vdd 0 {vdd}
xdut p n sm cmref cmg nb vdd 0 lp_cmfb

* TAIL BIAS
* A unit nfet diode of the size of lp_bias's nb diode, fed the unit current of the sizing.
ibias vdd nb 2.5u
xdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4

* REFERENCE AND SENSED NODES
* The reference and both sensed nodes at the block's common mode at tt and 27 C, and 1 V of common-mode drive in
* the ac analysis. vp and vn then move p and n 50 mV apart each way for a second operating point.
vref cmref 0 0.934
vcm cm 0 dc 0.934 ac 1
vp p cm 0
vn cm n 0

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

* SENSE RESISTORS
* The current into p leaves through n, and sm splits the two drops. An open resistor leaves only the solver's
* leakage between p and n, which reads far above any limit or prints no number.
alter vp dc = 0.05
alter vn dc = 0.05
op
let rsense_p = 1e-6 * (v(p) - v(sm)) / (-i(vp))
let rsense_n = 1e-6 * (v(sm) - v(n)) / (-i(vn))
echo "rsense_mohm = $&rsense_p"
echo "rsense_mohm = $&rsense_n"
.endc
.end
