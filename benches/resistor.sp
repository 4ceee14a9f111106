resistor bench, each group fed a small current from the supply, its resistance against the kit's nominal for its size

* NOMINAL RESISTANCE AT 27 C FROM THE KIT'S CARDS
* Squares of the effective body times the sheet resistance, plus the heads. ngspice gives res_xhigh_po's body no
* temperature coefficient, so its nominal has none either.
.func weff_xhigh(w) {w - 0.056 - 0.0672*max(0.69 - w, 0)}
.func rnom_xhigh(w, l) {2000*(l - 0.0592)/weff_xhigh(w) + 2*188.2/(weff_xhigh(w) + 1.41)}
.func weff_high(w) {w - 0.001 - 0.0672*max(0.69 - w, 0)}
.func rnom_high(w, l) {325*(l + 0.247)/weff_high(w)*(1 - 3*0.514e-3 + 9*0.122e-5) + 345.8312/(weff_high(w) + 0.1558)}
.csparam rnom_sense = {6*rnom_xhigh(0.69, 55)}
.csparam rnom_bias = {4*rnom_high(1.41, 42)}
.csparam rnom_small = {rnom_high(0.35, 0.51)/2}
.csparam rnom_wide = {3*rnom_xhigh(5.73, 2)}

vsupply vdd 0 {vdd}

* RES_SENSE_XHIGH, 0.2 UA A GROUP
isense_p vdd sense_p 0.2u
isense_n vdd sense_n 0.2u
xsense sense_p 0 sense_n 0 0 res_sense_xhigh

* RES_BIAS_HIGH, 5 UA
ibias vdd bias_a 5u
xbias bias_a 0 0 res_bias_high

* RES_SMALL, 0.2 MA A GROUP
ismall_a vdd small_a 0.2m
ismall_b vdd small_b 0.2m
xsmall small_a 0 small_b 0 0 res_small

* RES_WIDE, 0.1 MA
iwide vdd wide_r 0.1m
xwide wide_r 0 0 res_wide

.control
op
let r_sense_p = v(sense_p)/0.2e-6
let r_sense_n = v(sense_n)/0.2e-6
let r_bias = v(bias_a)/5e-6
let r_small_a = v(small_a)/0.2e-3
let r_small_b = v(small_b)/0.2e-3
let r_wide = v(wide_r)/0.1e-3
echo "r_sense_xhigh_p = $&r_sense_p"
echo "r_sense_xhigh_n = $&r_sense_n"
echo "r_bias_high_a = $&r_bias"
echo "r_small_a = $&r_small_a"
echo "r_small_b = $&r_small_b"
echo "r_wide_r = $&r_wide"
let err_sense_p = 100*(r_sense_p/rnom_sense - 1)
let err_sense_n = 100*(r_sense_n/rnom_sense - 1)
let err_bias = 100*(r_bias/rnom_bias - 1)
let err_small_a = 100*(r_small_a/rnom_small - 1)
let err_small_b = 100*(r_small_b/rnom_small - 1)
let err_wide = 100*(r_wide/rnom_wide - 1)
echo "res_err_pct = $&err_sense_p"
echo "res_err_pct = $&err_sense_n"
echo "res_err_pct = $&err_bias"
echo "res_err_pct = $&err_small_a"
echo "res_err_pct = $&err_small_b"
echo "res_err_pct = $&err_wide"
.endc
.end
