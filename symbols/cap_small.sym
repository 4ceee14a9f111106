v {xschem version=3.4.7 file_version=1.2
* cap_small, written by kotprim symbol from tests/cases/cap_small.toml. A generated file: do not edit it, run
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
L 4 50 -20 50 60 {}
L 4 -50 60 50 60 {}
L 4 -50 -20 -50 60 {}
L 4 -70 0 -50 0 {}
L 4 -70 20 -50 20 {}
L 4 50 0 70 0 {}
L 4 50 20 70 20 {}
L 4 50 40 70 40 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=a_top dir=inout}
B 5 -72.5 17.5 -67.5 22.5 {name=a_bot dir=inout}
B 5 67.5 -2.5 72.5 2.5 {name=b_top dir=inout}
B 5 67.5 17.5 72.5 22.5 {name=b_bot dir=inout}
B 5 67.5 37.5 72.5 42.5 {name=dummy dir=inout}
T {a_top} -45 -6 0 0 0.2 0.2 {}
T {a_bot} -45 14 0 0 0.2 0.2 {}
T {b_top} 45 -6 0 1 0.2 0.2 {}
T {b_bot} 45 14 0 1 0.2 0.2 {}
T {dummy} 45 34 0 1 0.2 0.2 {}
T {@symname} -50 65 0 0 0.2 0.2 {}
T {@name} -50 -35 0 0 0.2 0.2 {}
