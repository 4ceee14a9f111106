lp_gm transconductance of one side, the pair on its own tail from a unit diode, gates and drains at the block's common mode

vsupply vdd 0 {vdd}
xdut d1 d2 g1 g2 nb 0 lp_gm

* TAIL BIAS
* A unit nfet diode of the size of lp_bias's nb diode, fed the unit current of the sizing, so the tail of two
* units carries about 5 uA as in the block.
ibias vdd nb 2.5u
xdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4

* INPUTS
* The common mode of the block's inputs at tt and 27 C, and 1 V of differential drive in the ac analysis.
vcm cm 0 0.934
vdrive_p g1 cm dc 0 ac 0.5
vdrive_n cm g2 dc 0 ac 0.5

* DRAINS
vdrain_p d1 0 0.934
vdrain_n d2 0 0.934

.control
op
let itail_ua = -1e6 * (i(vdrain_p) + i(vdrain_n))
echo "itail_ua = $&itail_ua"
set itail_ua = $&itail_ua

ac lin 1 1k 1k
let gm_us = 1e6 * real(i(vdrain_n) - i(vdrain_p))
let gm_per_id = 2 * gm_us / $itail_ua
echo "gm_us = $&gm_us"
echo "gm_per_id = $&gm_per_id"
.endc
.end
