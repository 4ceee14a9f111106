capacitance of each group of the cap arrays at 1 MHz, one plate driven and every other port held at 0 V

* CAP_SMALL: A AND B, 2 UNITS EACH
va_drive sa_top 0 dc 0 ac 1
va_sense sa_bot 0 0
va_rest1 sa_btop 0 0
va_rest2 sa_bbot 0 0
va_rest3 sa_dum 0 0
xsmall_a sa_top sa_bot sa_btop sa_bbot sa_dum cap_small

vb_drive sb_top 0 dc 0 ac 1
vb_sense sb_bot 0 0
vb_rest1 sb_atop 0 0
vb_rest2 sb_abot 0 0
vb_rest3 sb_dum 0 0
xsmall_b sb_atop sb_abot sb_top sb_bot sb_dum cap_small

* LP_C2 AND LP_C3: THE BLOCK'S OWN C2 AND C3, 16 AND 32 UNITS, EACH IN TWO ANTI-PARALLEL HALVES
vc2_drive c2_p 0 dc 0 ac 1
vc2_sense c2_n 0 0
vc2_rest c2_dum 0 0
xlowpass_c2 c2_p c2_n c2_dum lp_c2

vc3_drive c3_p 0 dc 0 ac 1
vc3_sense c3_n 0 0
vc3_rest c3_dum 0 0
xlowpass_c3 c3_p c3_n c3_dum lp_c3

.control
ac lin 1 1e6 1e6

* NOMINAL OF A UNIT
* The kit's cap_mim_m3_1 is 2 fF/um2 over (w + 0.15 um) by (l + 0.15 um).
let unit_small = 2e-15 * 5.15 * 5.15
let unit_lowpass = 2e-15 * 9.38 * 9.38

let w = 2 * pi * 1e6
let small_a = abs(i(va_sense)) / w
let small_b = abs(i(vb_sense)) / w
let lowpass_c2 = abs(i(vc2_sense)) / w
let lowpass_c3 = abs(i(vc3_sense)) / w
let small_a_pf = 1e12 * small_a
let small_b_pf = 1e12 * small_b
let lowpass_c2_pf = 1e12 * lowpass_c2
let lowpass_c3_pf = 1e12 * lowpass_c3
let err_small_a = 100 * (small_a / (2 * unit_small) - 1)
let err_small_b = 100 * (small_b / (2 * unit_small) - 1)
let err_c2 = 100 * (lowpass_c2 / (16 * unit_lowpass) - 1)
let err_c3 = 100 * (lowpass_c3 / (32 * unit_lowpass) - 1)
echo "cap_err_pct = $&err_small_a"
echo "cap_err_pct = $&err_small_b"
echo "cap_err_pct = $&err_c2"
echo "cap_err_pct = $&err_c3"
echo "small_a_pf = $&small_a_pf"
echo "small_b_pf = $&small_b_pf"
echo "lowpass_c2_pf = $&lowpass_c2_pf"
echo "lowpass_c3_pf = $&lowpass_c3_pf"
.endc
.end
