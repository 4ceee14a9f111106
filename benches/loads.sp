lp_loads currents of every load against its fingers' share of the current of its gate's diode

vsupply vdd 0 {vdd}
xdut inp inn yp yn outp outn pb cmg1 cmg2 vdd lp_loads

* GATES
* pb from four pfet fingers like lp_bias's pb diode at the unit current of the sizing, and cmg1 and cmg2 each from
* two fingers like a loop's diode (lp_pctl2). The three gates carry 0.625 uA, 1.25 uA and 0.25 uA a finger, so a
* load on the wrong gate reads another current.
ipb pb 0 2.5u
xpb1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
xpb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
xpb3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
xpb4 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
icmg1 cmg1 0 2.5u
xcmg1a cmg1 cmg1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
xcmg1b cmg1 cmg1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
icmg2 cmg2 0 0.5u
xcmg2a cmg2 cmg2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
xcmg2b cmg2 cmg2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2

* NODES
* The inputs and y at the block's common mode at tt and 27 C, the outputs at 0.9 V as the benches of the block
* hold them.
vinp inp 0 0.934
vinn inn 0 0.934
vyp yp 0 0.934
vyn yn 0 0.934
voutp outp 0 0.9
voutn outn 0 0.9

.control
op
let iinp_ua = 1e6 * i(vinp)
let iyp_ua = 1e6 * i(vyp)
let ioutp_ua = 1e6 * i(voutp)
echo "iinp_ua = $&iinp_ua"
echo "iyp_ua = $&iyp_ua"
echo "ioutp_ua = $&ioutp_ua"

* TARGETS
* Each load's fingers times the current a finger of its gate's diode carries: six on pb and two on cmg1 at each
* input, three on pb and one on cmg2 at each y node, four on pb at each output.
let pb_finger = 2.5e-6 / 4
let cmg1_finger = 2.5e-6 / 2
let cmg2_finger = 0.5e-6 / 2
let target_in = 6 * pb_finger + 2 * cmg1_finger
let target_y = 3 * pb_finger + cmg2_finger
let target_out = 4 * pb_finger

let err_inp = 100 * (i(vinp) / target_in - 1)
let err_inn = 100 * (i(vinn) / target_in - 1)
let err_yp = 100 * (i(vyp) / target_y - 1)
let err_yn = 100 * (i(vyn) / target_y - 1)
let err_outp = 100 * (i(voutp) / target_out - 1)
let err_outn = 100 * (i(voutn) / target_out - 1)
echo "load_err_pct = $&err_inp"
echo "load_err_pct = $&err_inn"
echo "load_err_pct = $&err_yp"
echo "load_err_pct = $&err_yn"
echo "load_err_pct = $&err_outp"
echo "load_err_pct = $&err_outn"
.endc
.end
