capacitance of C2, C3 and each compensation capacitor at 1 MHz against the sizing's, one plate driven and every other port at 0 V, and what each plate of C2 and C3 sees of the dummy ring and the ground

* LP_C2 AND LP_C3
vc2_drive c2_p 0 dc 0 ac 1
vc2_sense c2_n 0 0
vc2_rest c2_dum 0 0
xc2 c2_p c2_n c2_dum lp_c2

vc3_drive c3_p 0 dc 0 ac 1
vc3_sense c3_n 0 0
vc3_rest c3_dum 0 0
xc3 c3_p c3_n c3_dum lp_c3

* PLATES OF LP_C2 AND LP_C3
* The same arrays with the other plate driven. Each plate's drive current less its other plate's is what it sees of
* the dummy ring and the ground.
vc2n_drive c2r_n 0 dc 0 ac 1
vc2n_sense c2r_p 0 0
vc2n_rest c2r_dum 0 0
xc2r c2r_p c2r_n c2r_dum lp_c2

vc3n_drive c3r_n 0 dc 0 ac 1
vc3n_sense c3r_p 0 0
vc3n_rest c3r_dum 0 0
xc3r c3r_p c3r_n c3r_dum lp_c3

* LP_CCOMP
* Each group in turn is driven and sensed, with the other three groups held at 0 V, in four copies of the array.
vf1_drive f1_top 0 dc 0 ac 1
vf1_sense f1_bot 0 0
xf1 f1_top f1_bot 0 0 0 0 0 0 lp_ccomp
vf2_drive f2_top 0 dc 0 ac 1
vf2_sense f2_bot 0 0
xf2 0 0 f2_top f2_bot 0 0 0 0 lp_ccomp
vf3_drive f3_top 0 dc 0 ac 1
vf3_sense f3_bot 0 0
xf3 0 0 0 0 f3_top f3_bot 0 0 lp_ccomp
vf4_drive f4_top 0 dc 0 ac 1
vf4_sense f4_bot 0 0
xf4 0 0 0 0 0 0 f4_top f4_bot lp_ccomp

.control
ac lin 1 1e6 1e6

* SIZING
* The kit's cap_mim_m3_1 is 2 fF/um2 over (w + 0.15 um) by (l + 0.15 um). C2 and C3 are 16 and 32 units of
* 9.23 um, and each compensation capacitor two units of 7 um.
let unit_main = 2e-15 * 9.38 * 9.38
let unit_comp = 2e-15 * 7.15 * 7.15

let w = 2 * pi * 1e6
let c2 = abs(i(vc2_sense)) / w
let c3 = abs(i(vc3_sense)) / w
let f1 = abs(i(vf1_sense)) / w
let f2 = abs(i(vf2_sense)) / w
let f3 = abs(i(vf3_sense)) / w
let f4 = abs(i(vf4_sense)) / w
let c2_pf = 1e12 * c2
let c3_pf = 1e12 * c3
let f1_pf = 1e12 * f1
echo "c2_pf = $&c2_pf"
echo "c3_pf = $&c3_pf"
echo "ccomp_f1_pf = $&f1_pf"
let err_c2 = 100 * (c2 / (16 * unit_main) - 1)
let err_c3 = 100 * (c3 / (32 * unit_main) - 1)
let err_f1 = 100 * (f1 / (2 * unit_comp) - 1)
let err_f2 = 100 * (f2 / (2 * unit_comp) - 1)
let err_f3 = 100 * (f3 / (2 * unit_comp) - 1)
let err_f4 = 100 * (f4 / (2 * unit_comp) - 1)
echo "c2_err_pct = $&err_c2"
echo "c3_err_pct = $&err_c3"
echo "ccomp_err_pct = $&err_f1"
echo "ccomp_err_pct = $&err_f2"
echo "ccomp_err_pct = $&err_f3"
echo "ccomp_err_pct = $&err_f4"

* PLATES
let c2p_rest_ff = 1e15 * abs(i(vc2_drive) + i(vc2_sense)) / w
let c2n_rest_ff = 1e15 * abs(i(vc2n_drive) + i(vc2n_sense)) / w
let c3p_rest_ff = 1e15 * abs(i(vc3_drive) + i(vc3_sense)) / w
let c3n_rest_ff = 1e15 * abs(i(vc3n_drive) + i(vc3n_sense)) / w
echo "c2p_rest_ff = $&c2p_rest_ff"
echo "c2n_rest_ff = $&c2n_rest_ff"
echo "c3p_rest_ff = $&c3p_rest_ff"
echo "c3n_rest_ff = $&c3n_rest_ff"
let c2_plates = c2p_rest_ff - c2n_rest_ff
let c3_plates = c3p_rest_ff - c3n_rest_ff
echo "c2_plate_diff_ff = $&c2_plates"
echo "c3_plate_diff_ff = $&c3_plates"
.endc
.end
