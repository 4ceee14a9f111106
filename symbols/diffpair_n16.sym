v {xschem version=3.4.7 file_version=1.2
* diffpair_n16, written by kotprim symbol from tests/cases/diffpair_n16.toml. A generated file: do not edit it, run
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
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 80 {}
L 4 -40 80 40 80 {}
L 4 -40 -20 -40 80 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 40 20 60 20 {}
L 4 40 40 60 40 {}
L 4 40 60 60 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=d1 dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=d2 dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=g1 dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=g2 dir=inout}
B 5 57.5 37.5 62.5 42.5 {name=s dir=inout}
B 5 57.5 57.5 62.5 62.5 {name=b dir=inout}
T {d1} -35 -6 0 0 0.2 0.2 {}
T {d2} -35 14 0 0 0.2 0.2 {}
T {g1} 35 -6 0 1 0.2 0.2 {}
T {g2} 35 14 0 1 0.2 0.2 {}
T {s} 35 34 0 1 0.2 0.2 {}
T {b} 35 54 0 1 0.2 0.2 {}
T {@symname} -40 85 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
