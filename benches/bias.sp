lp_bias currents delivered to nb and pb, each read in a replica of the diode that sets it, and the common-mode reference

vsupply vdd 0 {vdd}
xdut nb pb cmref vdd 0 lp_bias

* REPLICAS
* A unit nfet like the nb diode and four pfet fingers like the pb diode, each with its gate on the node and its
* drain held at the node's own voltage, so each carries the current of the diode it copies.
xnb_copy nb_drain nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
enb nb_held 0 nb 0 1
vnb nb_held nb_drain 0
xpb_copy1 pb_drain pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
xpb_copy2 pb_drain pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
xpb_copy3 pb_drain pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
xpb_copy4 pb_drain pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
epb pb_held 0 pb 0 1
vpb pb_drain pb_held 0

.control
op
let inb_ua = 1e6 * i(vnb)
let ipb_ua = 1e6 * i(vpb)
* The pb replica draws from vdd too.
let idd_ua = -1e6 * i(vsupply) - ipb_ua
echo "inb_ua = $&inb_ua"
echo "ipb_ua = $&ipb_ua"
echo "cmref_v = $&v(cmref)"
echo "nb_v = $&v(nb)"
echo "pb_v = $&v(pb)"
echo "idd_ua = $&idd_ua"
.endc
.end
