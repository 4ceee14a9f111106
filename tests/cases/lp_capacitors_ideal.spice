* Each plate of C2 and C3 also sees the array's dummy ring, and the two plates see it differently.
.subckt lp_c2 c2_p c2_n dummy
+ c2=2.8155p p_dummy=60f n_dummy=40f
c1 c2_p c2_n {c2}
cp c2_p dummy {p_dummy}
cn c2_n dummy {n_dummy}
.ends lp_c2

.subckt lp_c3 c3_p c3_n dummy
+ c3=5.631p p_dummy=80f n_dummy=50f
c1 c3_p c3_n {c3}
cp c3_p dummy {p_dummy}
cn c3_n dummy {n_dummy}
.ends lp_c3

.subckt lp_ccomp f1_top f1_bot f2_top f2_bot f3_top f3_bot f4_top f4_bot
+ f1=204.5f f2=204.5f f3=204.5f f4=204.5f
c1 f1_top f1_bot {f1}
c2 f2_top f2_bot {f2}
c3 f3_top f3_bot {f3}
c4 f4_top f4_bot {f4}
.ends lp_ccomp
