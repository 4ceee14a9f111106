* lowpass, the current-mode second-order gm-C low-pass filter, from kotprim cells

* BIAS
* PTAT reference, start-up, distribution to nb and pb, and the common-mode reference.
.subckt lp_bias nb pb cmref vdd vss
* The pmos mirror copies branch a into branch b; n8 has eight times the width of n1 and lp_rbias under it.
xrefp pg ng vdd vdd lp_ref_pmirror
xrefn1 ng ng vss vss lp_ref_n1
xrefn8 pg ng rs vss lp_ref_n8
xrefr rs vss vss lp_rbias
* While ng sits at ground the sense device is off, su is pulled up and the kick device pulls pg down.
xsup1 sux vss vdd vdd lp_su_pull
xsup2 su vss sux vdd lp_su_pull
xsus su ng vss vss lp_su_sense
xsuk pg su vss vss lp_su_kick
xdcopy nb pg vdd vdd lp_ref_pcopy
xdnb nb nb vss vss lp_nunit
xdpbn pb nb vss vss lp_nunit
xdpb pb pb vdd vdd lp_punit4
* Half of one side of an input pair at half its current, on lp_rcm, so the reference tracks the pair's vgs.
* lp_rcm is two interleaved groups, joined in series at crm.
xcrp cmref pb vdd vdd lp_punit2
xcrn cmref cmref crs vss lp_replica_half
xcrr crs crm crm vss vss lp_rcm
* Gate capacitors hold the mirror gates pg and pb to vdd and the tails' gate nb to vss when vdd steps, because the
* wiring of the layout couples a step of vdd into them.
xbypg vdd pg vdd vdd lp_byp_p
xbypb vdd pb vdd vdd lp_byp_p
xbynb vss nb vss vss lp_byp_n
.ends lp_bias

* TRANSCONDUCTOR
* One common-centroid pair on its own tail.
.subckt lp_gm d1 d2 g1 g2 nb vss
xpair d1 d2 g1 g2 s vss lp_pair
xtail s nb vss vss lp_ntail
.ends lp_gm

* LOADS
* Three quarters of each load is fixed from pb, and a quarter follows its common-mode loop.
.subckt lp_loads inp inn yp yn outp outn pb cmg1 cmg2 vdd
xlfp inp pb vdd vdd lp_pfix6
xlfn inn pb vdd vdd lp_pfix6
xlcp inp cmg1 vdd vdd lp_pctl2
xlcn inn cmg1 vdd vdd lp_pctl2
xlyfp yp pb vdd vdd lp_pfix3
xlyfn yn pb vdd vdd lp_pfix3
xlycp yp cmg2 vdd vdd lp_pctl1
xlycn yn cmg2 vdd vdd lp_pctl1
xlop outp pb vdd vdd lp_punit4
xlon outn pb vdd vdd lp_punit4
.ends lp_loads

* COMMON-MODE LOOP
* Senses the common mode of p and n at sm, compares it with cmref and drives cmg.
.subckt lp_cmfb p n sm cmref cmg nb vdd vss
xsense p sm n sm vss lp_rsense
xamp vdd cmg sm cmref s vss lp_cmfb_pair
xtail s nb vss vss lp_nunit
xload cmg cmg vdd vdd lp_pctl2
.ends lp_cmfb

.subckt lowpass inp inn outp outn vdd vss
xbias nb pb cmref vdd vss lp_bias

* TRANSCONDUCTORS
* GR loads the input nodes, G1 drives y crossed and G2 drives the inputs straight, which makes the gyrator.
xgr inp inn inp inn nb vss lp_gm
xg1 yn yp inp inn nb vss lp_gm
xg2 inp inn yp yn nb vss lp_gm
xgo outn outp yp yn nb vss lp_gm

xloads inp inn yp yn outp outn pb cmg1 cmg2 vdd lp_loads

* COMMON-MODE LOOPS
* sm1 and sm2 stay nets of the top, because the benches start the operating point from them.
xcmfb1 inp inn sm1 cmref cmg1 nb vdd vss lp_cmfb
xcmfb2 yp yn sm2 cmref cmg2 nb vdd vss lp_cmfb

* CAPACITORS
* C2 between the inputs and C3 between yp and yn, each an array of its own in two anti-parallel halves, so that a
* step of the inputs' common mode does not couple into y; the compensation array holds a capacitor across each
* sense resistor.
xc2 inp inn vss lp_c2
xc3 yp yn vss lp_c3
xcc inp sm1 inn sm1 yp sm2 yn sm2 lp_ccomp
.ends lowpass
