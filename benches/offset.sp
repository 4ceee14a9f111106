input offset of the lowpass input pair, 2.5 uA per side, drains held at 1.2 V

vsupply vdd 0 {vdd}
itail s 0 5u
vd1 d1 0 1.2
vd2 d2 0 1.2
vg2 g2 0 0.9
* The gate of side 1 follows the current difference with a loop gain of about 5000, so both sides carry the
* same current and v(g1) - v(g2) is the input offset.
bg1 g1 0 v = 0.9 + 1e8 * (i(vd1) - i(vd2))
xpair d1 d2 g1 g2 s 0 diffpair_n16

.control
op
let offset = 1000 * (v(g1) - v(g2))
let residual = 1e9 * (i(vd1) - i(vd2))
echo "offset_mv = $&offset"
echo "residual_na = $&residual"
.endc
.end
