* lowpass, the current-mode second-order gm-C low-pass filter, from kotprim cells

.subckt lowpass inp inn outp outn vdd vss

* PTAT REFERENCE
* The pmos mirror copies branch a into branch b; n8 has eight times the width of n1 and lp_rbias under it.
xrefp pg ng vdd vdd lp_ref_pmirror
xrefn1 ng ng vss vss lp_ref_n1
xrefn8 pg ng rs vss lp_ref_n8
xrefr rs vss vss lp_rbias

* START-UP
* While ng sits at ground the sense device is off, su is pulled up and the kick device pulls pg down.
xsup1 sux vss vdd vdd lp_su_pull
xsup2 su vss sux vdd lp_su_pull
xsus su ng vss vss lp_su_sense
xsuk pg su vss vss lp_su_kick

* BIAS DISTRIBUTION
xdcopy nb pg vdd vdd lp_ref_pcopy
xdnb nb nb vss vss lp_nunit
xdpbn pb nb vss vss lp_nunit
xdpb pb pb vdd vdd lp_punit4

* COMMON-MODE REFERENCE
* Half of one side of an input pair at half its current, on lp_rcm, so the reference tracks the pair's vgs.
xcrp cmref pb vdd vdd lp_punit2
xcrn cmref cmref crs vss lp_replica_half
xcrr crs vss vss lp_rcm

* TRANSCONDUCTORS
* GR loads the input nodes, G1 drives y crossed and G2 drives the inputs straight, which makes the gyrator.
xgr inp inn inp inn sgr vss lp_pair
xgrt sgr nb vss vss lp_ntail
xg1 yn yp inp inn sg1 vss lp_pair
xg1t sg1 nb vss vss lp_ntail
xg2 inp inn yp yn sg2 vss lp_pair
xg2t sg2 nb vss vss lp_ntail
xgo outn outp yp yn sgo vss lp_pair
xgot sgo nb vss vss lp_ntail

* LOADS
* Three quarters of each load is fixed from pb, and a quarter follows its common-mode loop.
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

* COMMON-MODE LOOP OF THE INPUTS
xs1 inp sm1 inn sm1 vss lp_rsense
xc1 vdd cmg1 sm1 cmref c1s vss lp_cmfb_pair
xc1t c1s nb vss vss lp_nunit
xc1d cmg1 cmg1 vdd vdd lp_pctl2

* COMMON-MODE LOOP OF Y
xs2 yp sm2 yn sm2 vss lp_rsense
xc2 vdd cmg2 sm2 cmref c2s vss lp_cmfb_pair
xc2t c2s nb vss vss lp_nunit
xc2d cmg2 cmg2 vdd vdd lp_pctl2

* CAPACITORS
* C2 between the inputs and C3 between yp and yn, each in two anti-parallel halves; the compensation array
* holds a capacitor across each sense resistor.
xcm inp inn yp yn vss lp_cmain
xcc inp sm1 inn sm1 yp sm2 yn sm2 lp_ccomp

.ends lowpass
