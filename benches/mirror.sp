mirror ratio error, each mirror fed its input current with the output held at half the supply

.param iunit = 2.5u
vsupply vdd 0 {vdd}

* NFET MIRRORS
iin_n1 vdd in_n1 {2*iunit}
vout_n1 out_n1 0 {vdd/2}
xn1 in_n1 out_n1 0 0 mirror_n1

iin_n4 vdd in_n4 {iunit}
vout_n4 out_n4 0 {vdd/2}
xn4 in_n4 out_n4 0 0 mirror_n4

iin_n32 vdd in_n32 {iunit}
vout_n32 out_n32 0 {vdd/2}
xn32 in_n32 out_n32 0 0 mirror_n32

* PFET MIRRORS
iin_p2 in_p2 0 {iunit}
vout_p2 out_p2 0 {vdd/2}
xp2 in_p2 out_p2 vdd vdd mirror_p2

iin_p14 in_p14 0 {iunit}
vout_p14 out_p14 0 {vdd/2}
xp14 in_p14 out_p14 vdd vdd mirror_p14_min

.control
op
let err_n1 = 100 * (-i(vout_n1) / (1 * 2 * 2.5e-6) - 1)
let err_n4 = 100 * (-i(vout_n4) / (4 * 2.5e-6) - 1)
let err_p2 = 100 * (i(vout_p2) / (2 * 2.5e-6) - 1)
echo "ratio_err_pct = $&err_n1"
echo "ratio_err_pct = $&err_n4"
echo "ratio_err_pct = $&err_p2"
let err_n32 = 100 * (-i(vout_n32) / (1.5 * 2.5e-6) - 1)
let err_p14 = 100 * (i(vout_p14) / (0.25 * 2.5e-6) - 1)
echo "sweep_n32_err_pct = $&err_n32"
echo "sweep_p14_min_err_pct = $&err_p14"
echo "vin_n1 = $&v(in_n1)"
echo "vin_n4 = $&v(in_n4)"
echo "vin_p2 = $&v(in_p2)"
echo "vin_n32 = $&v(in_n32)"
echo "vin_p14_min = $&v(in_p14)"
.endc
.end
