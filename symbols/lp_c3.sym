v {xschem version=3.4.7 file_version=1.2
* lp_c3, written by kotprim symbol from tests/cases/lp_c3.toml. A generated file: do not edit it, run
* kotprim symbol again. Its pins are the ports of the .subckt line, in that line's order.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -50 -20 50 -20 {}
L 4 50 -20 50 40 {}
L 4 -50 40 50 40 {}
L 4 -50 -20 -50 40 {}
L 4 -70 0 -50 0 {}
L 4 -70 20 -50 20 {}
L 4 50 0 70 0 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=c3_p dir=inout}
B 5 -72.5 17.5 -67.5 22.5 {name=c3_n dir=inout}
B 5 67.5 -2.5 72.5 2.5 {name=dummy dir=inout}
T {c3_p} -45 -6 0 0 0.2 0.2 {}
T {c3_n} -45 14 0 0 0.2 0.2 {}
T {dummy} 45 -6 0 1 0.2 0.2 {}
T {@symname} -50 45 0 0 0.2 0.2 {}
T {@name} -50 -35 0 0 0.2 0.2 {}
