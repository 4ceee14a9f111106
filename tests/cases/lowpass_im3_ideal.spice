.subckt lowpass inp inn outp outn vdd vss
+ gm=56u c2=3.15p c3=6.3p isupply=29u vcm=0.85 vnom=1.8
+ input_gm=40u input_c=10p input_pole=0 input_supply=0.1
+ y_gm=20u y_c=10p y_pole=0 y_supply=0.3
+ k1=1 k3=-1.33333e10

* SUPPLY CURRENT
isupply vdd vss {isupply}

* GR
grp inp vss inp inn {gm/2}
grn inn vss inn inp {gm/2}

* C2
c2 inp inn {c2}

* GYRATOR
g1p vss yp inp inn {gm/2}
g1n vss yn inn inp {gm/2}
c3 yp yn {c3}
g2p inp vss yp yn {gm/2}
g2n inn vss yn yp {gm/2}

* GO
* The differential output current is k1 x + k3 x^3, half on each side, where x = gm v(yp, yn) is the ideal model's
* own output current. Two tones of amplitude A each give 3/4 k3 A^3 at 2 f1 - f2 and 2 f2 - f1, so the input
* intercept is sqrt(4/3 k1 / |k3|), 10 uA with these values.
bop vss outp i = 0.5 * ({k1} * {gm} * v(yp, yn) + {k3} * ({gm} * v(yp, yn))^3)
bon vss outn i = -0.5 * ({k1} * {gm} * v(yp, yn) + {k3} * ({gm} * v(yp, yn))^3)

* INPUT COMMON MODE
* Each loop feeds both of its nodes with its gm (input_gm, y_gm) through a pole of time constant input_pole or
* y_pole, against input_c or y_c on each node. A loop is first order with time constant c / gm when its pole is 0,
* and second order with damping 0.5 sqrt(c / (gm pole)) otherwise. Its reference moves by input_supply or y_supply
* volts per volt of vdd away from vnom. The capacitance hangs on a copy of the common mode and its current is taken
* from both nodes, so it adds nothing to the differential half circuit.
bcopy_in copy_in vss v = (v(inp, vss) + v(inn, vss)) / 2
vcharge_in copy_in charge_in 0
ccm_in charge_in vss {input_c}
fcm_inp inp vss vcharge_in 1
fcm_inn inn vss vcharge_in 1
berror_in vss pole_in i = 1u * ({vcm} + {input_supply} * (v(vdd, vss) - {vnom}) - v(copy_in, vss))
rpole_in pole_in vss 1meg
cpole_in pole_in vss {input_pole / 1meg}
gloop_inp vss inp pole_in vss {input_gm}
gloop_inn vss inn pole_in vss {input_gm}

* Y COMMON MODE
bcopy_y copy_y vss v = (v(yp, vss) + v(yn, vss)) / 2
vcharge_y copy_y charge_y 0
ccm_y charge_y vss {y_c}
fcm_yp yp vss vcharge_y 1
fcm_yn yn vss vcharge_y 1
berror_y vss pole_y i = 1u * ({vcm} + {y_supply} * (v(vdd, vss) - {vnom}) - v(copy_y, vss))
rpole_y pole_y vss 1meg
cpole_y pole_y vss {y_pole / 1meg}
gloop_yp vss yp pole_y vss {y_gm}
gloop_yn vss yn pole_y vss {y_gm}
.ends lowpass
