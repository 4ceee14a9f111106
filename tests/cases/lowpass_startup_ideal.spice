.subckt lowpass inp inn outp outn vdd vss
+ isupply=37u istart=0 tau=1u vin=0.93 vy=0.93 split=0.1 vnom=1.8

* WAKE
* The wake node follows v(vdd) / vnom through one pole of time constant tau, from 0 at the start. After a ramp of
* length T it lies (tau / T) (1 - exp(-T / tau)) below 1 and closes that gap with the same time constant.
bdrive drive vss v = v(vdd, vss) / {vnom}
rwake drive wake 1meg
cwake wake vss {tau / 1meg}

* SUPPLY CURRENT
* istart at the start, isupply once awake.
bsupply vdd vss i = {istart} + ({isupply} - {istart}) * v(wake, vss)

* COMMON MODES
* The two nodes of each pair stand split apart, so only their mean is the common mode.
binp inp vss v = ({vin} + {split}) * v(wake, vss)
binn inn vss v = ({vin} - {split}) * v(wake, vss)
byp yp vss v = ({vy} + {split}) * v(wake, vss)
byn yn vss v = ({vy} - {split}) * v(wake, vss)
.ends lowpass
