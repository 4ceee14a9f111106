.subckt lowpass inp inn outp outn vdd vss
+ gm=56u c2=3.15p c3=6.3p vcm=0.9 cm_gm=100u
+ rin=1e15 rout=1e15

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
gop vss outp yp yn {gm/2}
gon vss outn yn yp {gm/2}

* COMMON MODE
* Linear controlled sources only, so the loops hold the common modes at vcm without adding noise, and they feed
* both nodes of a pair alike, so they add nothing to the differential half circuit.
vref ref vss {vcm}
ehalf_in half_in vss inp vss 0.5
emean_in mean_in half_in inn vss 0.5
gcm_inp inp vss mean_in ref {cm_gm}
gcm_inn inn vss mean_in ref {cm_gm}
ehalf_y half_y vss yp vss 0.5
emean_y mean_y half_y yn vss 0.5
gcm_yp yp vss mean_y ref {cm_gm}
gcm_yn yn vss mean_y ref {cm_gm}

* NOISE
* The only noisy elements. rin lies across the inputs and rout from outp to vss, where the bench holds outp, so
* rout's noise goes to the output alone. At 1e15 ohm either adds under 1e-9 of the power of the tests' cases.
rin inp inn {rin}
rout outp vss {rout}
.ends lowpass
