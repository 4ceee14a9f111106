* Stand-ins for the kit's devices that the parts' benches and parts use, each with a closed form. The fets are
* square-law devices with channel-length modulation and no body effect, id = kp/2 (w/l) (vgs - vto)^2 (1 + lambda
* vds) in saturation, and each poly resistor is its sheet resistance times its squares, with no heads. lambda is
* large, so that a bench that holds a drain at the wrong voltage misses the closed form.
.model square_n nmos level=1 vto=0.4 kp=100u gamma=0 lambda=0.05
.model square_p pmos level=1 vto=-0.4 kp=80u gamma=0 lambda=0.08

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
m1 d g s b square_n w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
m1 d g s b square_p w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__res_high_po_1p41 r1 r2 b l=1
r1 r1 r2 {325*l/1.41}
.ends sky130_fd_pr__res_high_po_1p41

.subckt sky130_fd_pr__res_xhigh_po_0p69 r1 r2 b l=1
r1 r1 r2 {2000*l/0.69}
.ends sky130_fd_pr__res_xhigh_po_0p69
