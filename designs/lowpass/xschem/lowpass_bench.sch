v {xschem version=3.4.7 file_version=1.2
* lowpass with the sources of benches/ac.sp: the 1.8 V supply, a current source into each input through a
* zero-volt source that measures it, and 0.9 V at each output. Netlisted with the xschemrc beside it.
}
G {}
K {}
V {}
S {}
E {}
T {lowpass with the sources of benches/ac.sp
The symbol comes from symbols/lowpass.sym, which kotprim symbol writes from the .subckt line of
build/spice/lowpass.spice. The netlist holds no models and no analysis: a deck includes the kit's
models and build/spice/lowpass.spice around it.} -400 -340 0 0 0.3 0.3 {}
C {lowpass.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 60 0 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 60 20 0 1 {name=l4 lab=outn}
C {lab_pin.sym} 60 40 0 1 {name=l5 lab=vdd}
C {gnd.sym} 60 60 0 0 {name=l6 lab=0}
T {supply} 360 -260 0 0 0.3 0.3 {}
C {vsource.sym} 400 -180 0 0 {name=vsupply value=1.8 savecurrent=false}
C {lab_pin.sym} 400 -210 0 0 {name=l7 lab=vdd}
C {gnd.sym} 400 -150 0 0 {name=l8 lab=0}
T {differential input current: the same ac 0.5 into inp and out of inn} -400 -180 0 0 0.3 0.3 {}
C {isource.sym} -360 -80 2 0 {name=isource_p value="dc 0 ac 0.5"}
C {gnd.sym} -360 -50 0 0 {name=l9 lab=0}
C {lab_pin.sym} -360 -110 0 0 {name=l10 lab=drive_p}
C {vsource.sym} -240 -80 0 0 {name=vsense_p value=0 savecurrent=false}
C {lab_pin.sym} -240 -110 0 0 {name=l11 lab=drive_p}
C {lab_pin.sym} -240 -50 0 0 {name=l12 lab=inp}
C {isource.sym} -360 120 0 0 {name=isource_n value="dc 0 ac 0.5"}
C {lab_pin.sym} -360 90 0 0 {name=l13 lab=drive_n}
C {gnd.sym} -360 150 0 0 {name=l14 lab=0}
C {vsource.sym} -240 120 0 0 {name=vsense_n value=0 savecurrent=false}
C {lab_pin.sym} -240 90 0 0 {name=l15 lab=drive_n}
C {lab_pin.sym} -240 150 0 0 {name=l16 lab=inn}
T {load: each output held at 0.9 V} 220 -80 0 0 0.3 0.3 {}
C {vsource.sym} 280 0 0 0 {name=vload_p value=0.9 savecurrent=false}
C {lab_pin.sym} 280 -30 0 0 {name=l17 lab=outp}
C {gnd.sym} 280 30 0 0 {name=l18 lab=0}
C {vsource.sym} 400 0 0 0 {name=vload_n value=0.9 savecurrent=false}
C {lab_pin.sym} 400 -30 0 0 {name=l19 lab=outn}
C {gnd.sym} 400 30 0 0 {name=l20 lab=0}
