# lowpass design note

lowpass is the current-mode second-order gm-C low-pass filter of the 900 MHz receiver's baseband (the lead document, Section 2.3.3, Baseband Filtering), without its stop-band notch. It is built only from kotprim cells on nfet_01v8 and pfet_01v8 at 1.8 V. This note covers the circuit, its sizing and its figures on the schematic and on the extracted netlist of its layout (doc/lowpass_layout.md).

## Circuit

The input current splits between a capacitor, a conductance and an inductor, and the inductor's current is the output. In the half circuit C = 2 C2, G = gm and L = 2 C3 / gm^2, so

    w0 = gm / (2 sqrt(C2 C3))       Q = sqrt(C2 / C3)       Zin(w0) = 1 / gm

and a maximally flat response (Q = 0.707) takes C2 = C3 / 2 and C3 = gm / (sqrt(2) w0).

| Function | Instances | Cells | Role |
|---|---|---|---|
| GR | xgr (lp_gm: xpair, xtail) | lp_pair, lp_ntail | gates and drains on the input nodes, the conductance G |
| G1 | xg1 (lp_gm) | lp_pair, lp_ntail | input nodes to yp and yn, drains crossed, the gyrator's first half |
| G2 | xg2 (lp_gm) | lp_pair, lp_ntail | yp and yn back to the input nodes, the gyrator's second half |
| GO | xgo (lp_gm) | lp_pair, lp_ntail | yp and yn to outp and outn, the output current |
| C2, C3 | xc2, xc3 | lp_c2, lp_c3 | floating between the inputs and between yp and yn, each an array of its own in two anti-parallel halves |
| loads | xloads (lp_loads: xlf*, xlc*, xlyf*, xlyc*, xlo*) | lp_pfix6, lp_pctl2, lp_pfix3, lp_pctl1, lp_punit4 | pmos current sources, three quarters fixed from pb and a quarter from the common-mode loop |
| common-mode loops | xcmfb1 and xcmfb2 (lp_cmfb: xsense, xamp, xtail, xload) | lp_rsense, lp_cmfb_pair, lp_nunit, lp_pctl2 | sense through two 1.04 MOhm res_xhigh_po, compare with cmref, drive the controlled loads |
| compensation | xcc | lp_ccomp | 0.2 pF across each sense resistor |
| common-mode reference | xbias (lp_bias: xcrp, xcrn, xcrr) | lp_punit2, lp_replica_half, lp_rcm | half of one side of an input pair at 1.25 uA, the same current density, on 240 kOhm of res_high_po |
| reference | xbias (xrefp, xrefn1, xrefn8, xrefr) | lp_ref_pmirror, lp_ref_n1, lp_ref_n8, lp_rbias | self-biased PTAT reference, K = 8, 1.25 uA a branch over 61 kOhm of res_high_po |
| start-up | xbias (xsup1, xsup2, xsus, xsuk) | lp_su_pull, lp_su_sense, lp_su_kick | pulls pg down while ng sits at ground |
| distribution | xbias (xdcopy, xdnb, xdpbn, xdpb) | lp_ref_pcopy, lp_nunit, lp_punit4 | copies twice the reference current to nb, which biases every tail and both loops, and to pb |
| gate capacitors | xbias (xbypg, xbypb, xbynb) | lp_byp_p, lp_byp_n | 24/5 um gates, two fingers, about 1.4 pF (pmos, on pg and pb) and 1.7 pF (nmos, on nb) at the operating point, holding pg and pb to vdd and nb to vss when vdd steps |

The netlist is split into the parts of the layout (lp_bias, lp_gm, lp_loads and lp_cmfb, with the capacitor arrays), each a subcircuit that lowpass instantiates (doc/lowpass_layout.md). The split keeps every device and the order in which the netlist names them, so ngspice draws the same mismatch for each device. `signoff run signoff/lowpass.toml` before the split (commit 47249f6, the .ci/run of that commit) and after it (commit ac016ff) wrote identical spec/values.csv files, all 829 figures of both runs equal to the last digit, the 30 mismatch samples included.

Each transconductor is an nmos common-centroid pair of 4/1 um fingers, four a side (16/1 um a side), on a 5 uA tail. The pmos devices of sky130 need 1.1 V to 1.36 V of source-gate voltage at 2.5 uA, so the pairs are nmos only and every branch holds one pmos. The outputs of GO are held at 0.9 V by the load, and GO's pmos sources come from pb like its tail, so only mismatch reaches the load as a DC current.

The common mode of the inputs and of y is referred to cmref, the gate of a replica of half of one side of an input pair at half its current, standing on lp_rcm. The pairs' tails therefore keep about the replica's 0.3 V on lp_rcm when the threshold rises at ss and -40 C. Each loop senses its common mode at the middle of two 1.04 MOhm res_xhigh_po, compares it with cmref in a small nmos pair, and drives a quarter of the load current through a pmos diode. The loads take three quarters of their current from pb, so a loop needs only a small correction and its loop gain stays low. A capacitor across each sense resistor cancels the pole of the sense node. The loops need no other compensation, because each drives only a quarter of the load current.

The reference is a self-biased PTAT loop. A 1:1 pmos mirror (lp_ref_pmirror) feeds lp_ref_n1 and lp_ref_n8, eight times wider, with lp_rbias under the wider one. Near weak inversion the current is about n Vt ln(8) over the resistor, 78 mV across 61 kOhm, or 1.27 uA at tt and 27 C, and lp_ref_pcopy copies twice that to nb. Its weak-inversion gm over Id then falls with temperature as the current rises, so gm and f0 stay nearly flat. The bias resistor is res_high_po, whose temperature coefficients ngspice applies (design review R1). While the reference is off, ng sits at ground, the sense device lp_su_sense is off, su is pulled up by two long pmos in series, and lp_su_kick pulls pg down until current flows. The start-up branch draws 0.17 uA (ss, -40 C) to 0.50 uA (ff, 27 C) once the reference runs. Its two pull-ups are 0.5 by 20 um, because at 0.42 um the bin's Pclm turns negative at ss, which BSIM4's parameter check rejects (design review L7).

## Sizing

`designs/lowpass/sizing.py` runs the operating point of the schematic at tt and 27 C in ngspice and sums the gm of the four fingers of each side of every pair. C3 and C2 follow from the gyrator's gm (the geometric mean of G1 and G2) for Q = 0.707. The devices and the layout's wiring load the capacitor nodes beyond C2 and C3, so f3db falls short of the formula's f0. The script measures that shortfall with one .ac of the extracted netlist with wire resistance (`signoff extract signoff/lowpass_centre.toml`, then `python3 designs/lowpass/sizing.py --extracted build/extracted/lowpass.spice`) and sizes the capacitors so that f3db lands on 0.990 MHz, the geometric centre of the 0.7 to 1.4 MHz window, which the bias study needs. C3 has 32 units and C2 16, each a multiple of four so that both anti-parallel halves pair about the centre of their array, and the script sets the side of the square unit that lp_c2 and lp_c3 share. The layout is then redrawn and extracted again until the unit stops moving. `make lowpass` writes the schematic netlist with the same script (`--netlist`).

| Pass | Arrays | Unit side | f3db of the extracted netlist, tt, 27 C | Unit for 0.990 MHz |
|---|---|---|---|---|
| 1 | one array, lp_cmain | 9.540 um (sized on the schematic) | 0.9216 MHz | 9.200 um |
| 2 | one array | 9.200 um | 0.9846 MHz | 9.175 um |
| 3 | one array | 9.175 um | 0.9894 MHz | 9.175 um |
| 4 | lp_c2 and lp_c3, gate capacitors in lp_bias | 9.175 um | 1.0093 MHz | 9.265 um |
| 5 | lp_c2 and lp_c3 | 9.265 um | 0.9913 MHz | 9.270 um |
| 6 | lp_c2 and lp_c3 | 9.270 um | 0.9903 MHz | 9.270 um, the fixed point with capacitance only |
| 7 | lp_c2 and lp_c3, extraction with wire resistance | 9.270 um | 0.9847 MHz | 9.245 um |
| 8 | lp_c2 and lp_c3, with wire resistance | 9.245 um | 0.9895 MHz | 9.245 um, the fixed point |
| 9 | the floorplan of two axes with lp_bias folded, with wire resistance | 9.245 um | 0.9864 MHz | 9.230 um |
| 10 | the same | 9.230 um | 0.9895 MHz | 9.230 um, the fixed point |

The passes ran on 2026-12-21 and 2026-12-22 on the working tree of each step, each with `make lowpass`, `signoff extract` and `sizing.py --extracted`; passes 9 and 10 on the tree of the merge that brought in the new floorplan (b523d19) and of the commit that set the unit (5bfa9d8). The new floorplan adds wiring on the inputs and y (doc/lowpass_layout.md), so the unit fell by 15 nm. Two arrays carry less wiring than one, so the unit grew back after the split, and the wires' resistance took it down again (see Wire resistance below). The row f3db_centre of signoff/lowpass_centre.toml holds the extracted netlist's f3db at tt and 27 C within 0.5 % of 0.990 MHz in every CI run.

| Quantity | Value |
|---|---|
| gm of one side, GR, G1, G2 and GO | 55.44 uS |
| unit side of lp_c2 and lp_c3 | 9.230 um |
| C3, 32 units | 5.631 pF |
| C2, 16 units | 2.816 pF |
| f0 of the formula | 1.108 MHz |
| f3db of the schematic (sizing.py, `SCHEMATIC_F3DB`) | 1.0543 MHz |
| f3db of the extracted netlist with wire resistance | 0.9895 MHz |
| Zin(100 kHz), bandpass formula | 2.303 kOhm |
| Zin(w0) = 1 / gm of GR | 18.04 kOhm |

These are the script's output at the fixed point of pass 10 on 2026-12-22, and the schematic's f3db that of tests/test_lowpass_sizing.py at commit 5bfa9d8 (1.05426 MHz). The 55.44 uS is under the architecture's 56 uS, because the tail mirror delivers 4.94 uA with 0.31 V across it. C3 is sized from the realised gm, as design review R3 asks.

`tests/test_lowpass_sizing.py` compares the formula with ngspice's .ac of the schematic at tt and 27 C, at 100 kHz within 5 % and at f0 within 10 %. Below f0 the input looks like the gyrator's inductor, 2 C3 / gm^2, so C2 and C3 swapped would halve Zin at 100 kHz. At f0 Zin is 1/gm, so half the gm would double it and twice the gm would halve it. With the first unit of 9.68 um the .ac read 2.623 kOhm at 100 kHz against the formula's 2.574 kOhm (1.9 % high) and 17.45 kOhm at f0 against 18.20 kOhm (4.1 % low, the output resistance of the loads and pairs). The same test holds the schematic's f3db within 0.3 % of the 1.0510 MHz that it reads at the fixed point, so a unit moved by 1 % without a new sizing fails it, and the centring row of signoff/lowpass_centre.toml fails a smaller move.

## Operating point

From ngspice .op of the schematic with the ac bench's sources, rerun at commit d090e94 (lp_su_pull at 0.5 um) on 2026-12-21. Only the start-up branch moved in the digits shown.

| Node or current | tt, 1.8 V, 27 C | ss, 1.62 V, -40 C | ff, 1.98 V, 85 C |
|---|---|---|---|
| inputs and y, common mode | 0.934 V | 0.904 V | 0.966 V |
| cmref | 0.937 V | 0.911 V | 0.965 V |
| tail node of GR | 0.306 V | 0.231 V | 0.374 V |
| pg, reference pmos gate | 0.682 V | 0.408 V | 0.947 V |
| pb, load pmos gate | 0.660 V | 0.399 V | 0.917 V |
| cmg1, controlled pmos gate | 0.669 V | 0.403 V | 0.928 V |
| reference current, one branch | 1.27 uA | 1.03 uA | 1.46 uA |
| tail current of GR | 4.94 uA | 3.98 uA | 5.72 uA |
| start-up branch | 0.31 uA | 0.17 uA | 0.48 uA |
| supply current | 33.9 uA | 27.2 uA | 39.4 uA |

At ss, 1.62 V and -40 C the tail mirror keeps 0.23 V across it and the reference's pmos mirror 1.21 V of source-gate voltage.

## Figures of the parts

Each part of the layout (doc/lowpass_layout.md) has rows of its own in signoff/lowpass_parts.toml, measured on the part's extraction at the specification's corners, tt, ss and ff at 27 C. The benches feed a part the sizing's currents and levels, not lp_bias's, so that a row holds the part alone. Where a part needs nb, a unit nfet diode (2/4 um, the size of lp_bias's nb diode) carries the sizing's unit current of 2.5 uA. The nodes and references stand at 0.934 V, the block's common mode at tt and 27 C.

| Bench | Part | Row figures | How they are read |
|---|---|---|---|
| benches/gm.sp | lp_gm | gm_us | gm of one side, (i1 - i2) / (vg1 - vg2) at 1 kHz, with gates and drains at 0.934 V |
| benches/bias.sp | lp_bias | inb_ua, ipb_ua, cmref_v | a unit nfet with its gate on nb and four pfet fingers with their gates on pb, each with its drain held at the node's own voltage by a controlled source, so that each carries the current of the diode it copies, and the voltage of cmref |
| benches/cmfb.sp | lp_cmfb | gcm_us, rsense_mohm | fall of the current of two pfet fingers on cmg (one controlled load of an input, like lp_pctl2) per volt of common mode on p and n, at 1 kHz, with cmref at 0.934 V. Then p and n are moved 50 mV each way from 0.934 V, and each sense resistor is its own drop (p to sm, sm to n) over the current between p and n |
| benches/loads.sp | lp_loads | load_err_pct | current of each load against its fingers times the current a finger of its gate's diode carries. pb is set by four pfet fingers at 2.5 uA, cmg1 by two at 2.5 uA and cmg2 by two at 0.5 uA, so the three gates carry 0.625 uA, 1.25 uA and 0.25 uA a finger |
| benches/capacitors.sp | lp_c2, lp_c3, lp_ccomp | c2_err_pct, c3_err_pct, ccomp_err_pct | capacitance of each group at 1 MHz over the kit's nominal for its drawn units, less one |
| benches/capacitors.sp | lp_c2, lp_c3 | c2_plate_diff_ff, c3_plate_diff_ff | each plate of C2 and C3 driven in turn at 1 MHz, with the other plate and the dummy ring at 0 V. The drive current less the other plate's current is what the driven plate sees of the dummy ring and the ground, and the figure is the p plate's less the n plate's |

The benches also print the tail current and gm/Id (gm), nb, pb and the part's own supply current (bias), the copy's current at balance and the tail current (cmfb), the current of an input, a y node and an output (loads), and each capacitance in pF and each plate's capacitance to the dummy ring and the ground in fF (capacitors). No row reads these.

| Row | Limit | Why |
|---|---|---|
| gm | 53.5 uS to 56.7 uS | the bench's hand figure at tt, 55.09 uS (below), within 3 %. The passive corners take most of the f3db window and leave about 8 % for temperature, transistors and the centring (the architecture's bias section). An error of the tail and an error of the bias current add in the block's gm, so this row and the bias rows take 3 % each, and near weak inversion gm follows the tail current at most one to one |
| bias_nb, bias_pb | 2.46 uA to 2.60 uA | the schematic's 2.53 uA at tt within 3 %, the bias rows' share of the 8 % |
| bias_cmref | 0.907 V to 0.967 V | the schematic's 0.937 V at tt (Operating point) within 30 mV. cmref sets the common mode of the inputs and y, and the tails' drains sit one pair's vgs below it, 0.231 V at ss and -40 C. There a tail with 30 mV less across it carries 1.0 % less current, and with 60 mV less 2.9 % less (below). 30 mV more leaves the loads 0.69 V of source-drain voltage at ss, 1.62 V and -40 C |
| cmfb_gcm | 9.7 uS to 14.6 uS | the sizing gives the loops no figure, so the row holds the part's own figure at tt, 12.14 uS, within 20 %. That moves the loop gain by under 2 dB, against the 20 dB of gain margin measured on the block's loops (Common-mode loops below), and a copy off by a factor of two would read 6 uS or 24 uS |
| cmfb_rsense | 1.0 MOhm to 1.2 MOhm | at least 1.0 MOhm, the plan's floor for each sense resistor. At most 1.2 MOhm, because the sizing and the loops' gain were measured with six segments of 1.04 MOhm, and a seventh segment (1.21 MOhm) or an open resistor reads above it |
| load_current | -5 % to 5 % | one finger more or less is 10 % or 20 % at an input, 12 % or 29 % at a y node and 25 % at an output, and a load on another gate 32 % or more (Runs of the review's cases below) |
| capacitance_c2, capacitance_c3, capacitance_ccomp | 0 % to 6 % | as the row cap_value of signoff/primitives.toml (doc/primitives.md). The wiring can only add to the kit's nominal, and C2 with a unit missing reads 6.3 % low |
| plates_c2, plates_c3 | -10 fF to 10 fF | the anti-parallel halves give each plate of C2 and C3 half of the bottom plates, so both plates see nearly the same capacitance to the dummy ring and the ground, which the split is drawn for. The plan gives no figure for the difference, so the limit sits at about three times what the drawn arrays read (3.6 fF) and at a tenth of what lp_c2 without its split reads (104 fF) |

The tail figures of bias_cmref come from a scratch deck on the kit's models at ss, 1.62 V and -40 C (2026-12-22), two nfet fingers of 2/4 um copying a unit diode at 2.5 uA with their drain held at 0.171 V to 0.336 V. With 0.231 V across the tail it carried 4.809 uA, with 0.201 V 4.760 uA and with 0.171 V 4.667 uA.

`signoff run signoff/lowpass_parts.toml -j 2` (taskset -c 4,5) on the tree of commit 59960ba, on 2026-12-22, ended in SIGNOFF PASS in 12.4 s, with spec 13 of 13 items (build/signoff/lowpass_parts/spec/values.csv). At commit 505baf2, which differs only in a comment, it read the same figures in 8.9 s.

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| gm (uS) | 54.78 | 54.53 | 55.01 | 53.5 to 56.7 |
| bias_nb (uA) | 2.532 | 2.508 | 2.553 | 2.46 to 2.60 |
| bias_pb (uA) | 2.523 | 2.476 | 2.564 | 2.46 to 2.60 |
| bias_cmref (V) | 0.9366 | 0.9419 | 0.9302 | 0.907 to 0.967 |
| cmfb_gcm (uS) | 12.14 | 11.89 | 12.30 | 9.7 to 14.6 |
| cmfb_rsense, p and n (MOhm) | 1.0405, 1.0405 | the same | the same | 1.0 to 1.2 |
| load_current, farthest from 0 (%) | -0.32 | -0.59 | -0.11 | -5 to 5 |
| capacitance_c2, capacitance_c3 (%) | 2.64, 2.43 | the same | the same | 0 to 6 |
| capacitance_ccomp, the four capacitors (%) | 0.85 to 1.00 | the same | the same | 0 to 6 |
| plates_c2, plates_c3 (fF) | -3.17, -3.59 | the same | the same | -10 to 10 |

We compared each figure at tt with a hand calculation.

- gm. The bench's tail carries 4.875 uA, a little under the block's 4.94 uA because nb's diode carries 2.5 uA here against 2.53 uA in the block. A side carries 2.438 uA, and the gm/Id of 22.6 /V of the architecture's sizing table gives 55.09 uS. The bench reads 54.78 uS, 0.6 % lower. A tail read as one side, or a pair at half its current, would be a factor of two off.
- nb and pb. lp_rbias is eight segments of res_high_po 1.41 by 32 um, 61.18 kOhm by the kit's card (as in benches/resistor.sp). The PTAT drop across it, n Vt ln 8, is 70 mV to 81 mV for n from 1.3 to 1.5, so the reference carries 1.14 uA to 1.32 uA. lp_ref_pcopy has eight fingers against the four of the mirror's diode, so nb carries twice that, 2.29 uA to 2.64 uA. The bench reads 2.532 uA, which is the 77.5 mV across lp_rbias of the mismatch budget (n = 1.44) within 0.05 %. pb takes nb's current through one unit (xdpbn) into four fingers, and the bench reads 0.4 % less, 2.523 uA, because xdpbn's drain stands at pb (0.66 V), below the nb diode's 0.75 V.
- cmref. The replica's two pfet fingers on pb carry half of pb's current, 1.26 uA, through lp_rcm's 240 kOhm, which drops 0.303 V. Above that stands the vgs of one side of an input pair, 0.628 V at tt (0.934 V less the tail node's 0.306 V in Operating point), so cmref should be 0.931 V. The bench reads 0.937 V, 6 mV higher. We did not trace the 6 mV further. lp_rcm is 32 segments of res_high_po 1.41 by 31.895 um in series, within 0.01 % of its former 16 segments of 65 um at tt and 27 C (doc/lowpass_layout.md, Folding lp_bias).
- gcm. The bench's tail carries 2.428 uA, 1.214 uA a side. With the input pair's gm/Id of 22.47 /V (the gm bench) a side's gm is 27.3 uS, and the copy loses half of it per volt of common mode, 13.6 uS. The bench reads 12.14 uS, 11 % lower, because the CMFB pair (4/1 um a side) runs at twice the input pair's current per square, where gm/Id is lower. At balance the copy carries 1.120 uA, a little under half the tail, because the pair's other side has its drain at vdd.
- Sense resistors. lp_rsense's six segments of res_xhigh_po 0.69 by 55 um are 1.04099 MOhm (the row res_sense_xhigh of doc/primitives.md). The bench reads 1.0405 MOhm on each side, 0.05 % lower.
- Loads. The finger ratios give 6.25 uA at each input (six fingers of 0.625 uA and two of 1.25 uA), 2.125 uA at each y node (three of 0.625 uA and one of 0.25 uA) and 2.5 uA at each output (four of 0.625 uA). The bench reads 0.32 %, 0.28 % and 0.25 % less, because the loads stand at 0.87 V to 0.90 V of source-drain voltage, below the source-gate voltage of their diodes (1.14 V for pb).
- Capacitors. 16 and 32 units of 176.5 fF give C2 = 2.825 pF and C3 = 5.649 pF, and two units of 102.2 fF give each compensation capacitor 0.2045 pF. The bench reads 2.899 pF, 5.786 pF and 0.2065 pF. C2 and C3 are the same as in the row cap_value of signoff/primitives.toml on the same cells.
- Plates. C2's plates see 101.4 fF (p) and 104.6 fF (n) of the dummy ring and the ground, and C3's 183.7 fF and 187.3 fF. Each plate holds eight top and eight bottom plates of C2's units (16 and 16 of C3's), so only the wiring sets them apart. lp_c2 drawn without its split has every unit the same way round and read 35.3 fF and 138.9 fF.

### Runs of the review's cases

A review of the first rows found cases that passed them. Each case below was run on a copy of the working tree of the commit that added its row, with the change shown, `make cells parts` and `signoff run signoff/lowpass_parts.toml -j 2 --only lvs,pex,spec` (2026-12-22). Each now fails the row named, at every corner.

| Case | Change | Row that fails | Figures |
|---|---|---|---|
| controlled loads on each other's loop | lp_loads with cmg1 and cmg2 swapped | load_current | -32.4 % to 46.9 % |
| fixed and controlled roles exchanged | the inputs' six fixed fingers on cmg1 and their two controlled fingers on pb | load_current | up to 39.8 % |
| common-mode resistor halved | lp_rcm with 8 segments of 16 | bias_cmref | 0.740 V to 0.762 V |
| sense resistors at a third | lp_rsense with 2 segments of 6 | cmfb_rsense | 0.347 MOhm |
| sense resistor open | lp_cmfb's n sense resistor ending on a net of its own, in schematic and layout | cmfb_rsense | 1.9e10 MOhm to 2.9e10 MOhm in magnitude on the open side, from the solver's leakage |
| stacked tail and reference errors | lp_ntail at l = 4.3 um and lp_rbias at l = 34 um, which moved the block's f3db by -10.7 % | gm, bias_nb, bias_pb | gm 51.63 uS to 52.06 uS, nb 2.353 uA to 2.396 uA, pb 2.324 uA to 2.408 uA |
| C2 without its split | lp_c2 without split = ["c2"] | plates_c2 | -103.5 fF |

In the stacked case bias_cmref also failed at ff (0.904 V), because cmref follows pb's current.

### Tests

Each bench has a short test (tests/test_gm_bench.py, test_bias_bench.py, test_cmfb_bench.py, test_loads_bench.py and test_capacitors_bench.py). Each runs the bench on an ideal part with a known answer, one step inside and one step past each limit of its rows, with unequal values in both orders for the two sense resistors and the two plates, and on broken parts (crossed drains, no nb diode, no loop diode, a load, a plate or a sense resistor missing, a missing cell), which read outside the limits or print no number. lp_gm, lp_bias, lp_cmfb and lp_loads also run as drawn on square-law stand-ins for the kit's fets and poly resistors (tests/cases/kit_standins.spice). The stand-ins have channel-length modulation (lambda of 0.05 /V for the nfet and 0.08 /V for the pfet), so a drain held at another voltage changes a current, and each test solves the part's nodes with the same square law (tests/part_bench.py) to a closed form within 1e-4. The three arrays run as drawn on the kit's model at tt with no wiring, where each reads 0 % and each plate difference 0 fF. The ideal C2 and C3 see the dummy ring from each plate (60 fF and 40 fF, 80 fF and 50 fF), so a capacitance read from the drive current shows.

The tests also carry the review's cases. lp_loads with cmg1 and cmg2 swapped, or with the inputs' fixed and controlled loads exchanged, runs on the stand-ins against its closed form and fails load_current. cmref at the 0.752 V of the halved lp_rcm, sense resistors at a third, gm and nb at the figures of the stacked case and the plate capacitances of lp_c2 without its split each fail their row, and a test holds the gm and bias shares within 8 % together. Three tests run a bench with a deliberately broken line (the nb replica's drain at vdd, gm's drains at 0.6 V, C2 and C3 read from the drive current) and see it miss the closed form. Before commit b4b4ad3 the stand-ins had no lambda and the ideal arrays no dummy ring. With those, the 83 tests of the five files passed with each broken line in the bench, and the three tests, run on those stand-ins and arrays, failed. At commit 08b6267, with lambda and the dummy ring, the same broken lines failed 15, 1 and 11 tests of the five files (scratch runs on 2026-12-22, on copies of the tree).

## Bias study

The gm of every transconductor is set by its tail, so the bias decides how f3db, Zin and the supply move with process, temperature and the passives. We compared two forms on the schematic, both self-biased loops with a 1:1 pmos mirror over two nmos and a res_high_po resistor, so that only the reference changed.

- Form A, the PTAT loop above. The nmos run near weak inversion, so the current goes as n Vt ln(K) / R and the pairs' gm, near weak inversion too, as that current over n Vt. gm then goes as ln(K) / R, which leaves temperature out to first order.
- Form B, the same loop in strong inversion (lp_ref_n1 of 1/8 um, four of them in lp_ref_n8, K = 4, 74 kOhm). Its current goes as 1 / (mu R^2), which rises with temperature as the mobility falls, and the pairs' gm follows the current.

Both ran the ac bench at the specification's corners and at the crossings (`signoff sim signoff/lowpass.toml ac --schematic --corner NAME --at temp=-40,27,85 --samples 0`, 2026-12-21, on copies of the project under /tmp that differed only in the reference's cells). The worst of each row over all of them:

| Form | f3db (MHz) | Zin (kOhm) | supply (uA) | gain (dB) |
|---|---|---|---|---|
| A, PTAT near weak inversion | 0.718 to 1.358 | 4.18 at most | 47.4 at most | -0.41 at the lowest |
| B, strong inversion | 0.554 to 1.655 | 6.95 at most | 57.9 at most | -0.73 at the lowest |
| limit | 0.7 to 1.4 | 5 | 50 | -1.5 to 1.5 |

Form B moves f3db by 27 % from -40 to 85 C at tt and by the square of the resistor's corner, and misses f3db, Zin and the supply at the passive corners. Form A moves f3db by 4 % over temperature and only as the resistor's corner itself, so we chose form A. Those runs were made with the common-mode loops' tails at half their present current, and their figures differ by under 1 % from those of the schematic's run of 2026-12-21, before the capacitors were sized on the extraction.

Form A first missed two crossings. With f3db centred on 0.954 MHz it read 0.695 MHz at ss with both passives high at -40 C, and the supply reached 51.8 uA with both passives low at 85 C. We mended both without a trim. The capacitors are now sized for f3db = 0.990 MHz, the window's geometric centre, and the reference runs at half its first current with twice the copy ratio, and the common-mode reference at half its current, which take 3.5 uA from the supply at tt. A trim of the distribution mirror is therefore not built.

## Margins on the schematic

We ran the ac bench on the schematic at every point of signoff/lowpass.toml and signoff/lowpass_crossings.toml, on the tree of commit 766ba09 on 2026-12-22, with `signoff sim signoff/lowpass.toml ac --schematic --samples 0` and `signoff sim signoff/lowpass_crossings.toml ac --schematic --samples 0` (each run's spec/values.csv). The specification's corners are tt, ss and ff, and the crossings of the bias study are corners of signoff/lowpass_crossings.toml, each run at -40, 27 and 85 C. The slow and cold crossing is the ss corner at -40 C. The gain is the lowest of the three frequencies. The capacitors are sized on the extracted netlist (Sizing above), so the schematic lacks the wiring capacitance and reads f3db about 5.6 % above the extraction.

| Corner | f3db (MHz) | gain (dB) | attenuation (dB) | supply (uA) | Zin (kOhm) |
|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | 1.008 | -0.283 | 39.58 | 27.9 | 2.569 |
| tt, 1.8 V, 27 C | 1.051 | -0.266 | 38.86 | 33.9 | 2.368 |
| tt, 1.8 V, 85 C | 1.055 | -0.266 | 38.78 | 38.9 | 2.348 |
| ss, 1.62 V, -40 C | 0.991 | -0.289 | 39.88 | 27.2 | 2.658 |
| ss, 1.62 V, 27 C | 1.037 | -0.271 | 39.09 | 33.3 | 2.430 |
| ss, 1.62 V, 85 C | 1.044 | -0.271 | 38.97 | 38.4 | 2.399 |
| ff, 1.98 V, -40 C | 1.023 | -0.279 | 39.33 | 28.6 | 2.496 |
| ff, 1.98 V, 27 C | 1.063 | -0.263 | 38.67 | 34.5 | 2.317 |
| ff, 1.98 V, 85 C | 1.065 | -0.263 | 38.62 | 39.4 | 2.306 |
| ff at 1.62 V, -40 C | 0.979 | -0.299 | 40.06 | 26.9 | 2.717 |
| ff at 1.62 V, 85 C | 1.033 | -0.279 | 39.14 | 37.9 | 2.447 |
| ss, passives high, -40 C | 0.766 | -0.366 | 44.33 | 23.7 | 3.887 |
| ss, passives high, 85 C | 0.807 | -0.335 | 43.42 | 33.4 | 3.504 |
| tt, passives high, -40 C | 0.779 | -0.355 | 44.03 | 24.3 | 3.755 |
| tt, passives high, 85 C | 0.816 | -0.328 | 43.23 | 33.9 | 3.429 |
| ff, passives high, -40 C | 0.791 | -0.347 | 43.77 | 24.9 | 3.644 |
| ff, passives high, 85 C | 0.824 | -0.324 | 43.06 | 34.4 | 3.366 |
| ss, passives low, -40 C | 1.332 | -0.252 | 34.76 | 32.5 | 1.707 |
| ss, passives low, 85 C | 1.402 | -0.241 | 33.87 | 45.6 | 1.545 |
| tt, passives low, -40 C | 1.355 | -0.248 | 34.47 | 33.2 | 1.652 |
| tt, passives low, 85 C | 1.417 | -0.237 | 33.69 | 46.2 | 1.513 |
| ff, passives low, -40 C | 1.374 | -0.246 | 34.23 | 34.0 | 1.607 |
| ff, passives low, 85 C | 1.430 | -0.235 | 33.53 | 46.7 | 1.487 |
| tt, res high and cap low, 27 C | 1.058 | -0.263 | 38.77 | 29.5 | 2.679 |
| tt, res low and cap high, 27 C | 1.085 | -0.261 | 38.31 | 40.3 | 1.958 |
| fs, 1.98 V, 85 C | 1.071 | -0.255 | 38.54 | 39.7 | 2.283 |
| limit | 0.7 to 1.4 | -1.5 to 1.5 | at least 30 | at most 50 | at most 5 |
| worst margin | 0.066 MHz (ss, passives high, -40 C) and -0.030 MHz (ff, passives low, 85 C) | 1.13 dB | 3.53 dB | 3.3 uA (ff, passives low, 85 C) | 1.11 kOhm |

The crossings' other temperatures lie inside these. The f3db window is nearly used up by the passives. The resistor's corner moves gm as 1/R and the capacitor's corner moves f0 as 1/C, which spread f3db by 1.87 to 1 against the window's 2 to 1. On the schematic f3db passes the 1.4 MHz limit at five points with both passives low (by up to 0.030 MHz at ff and 85 C), because the wiring capacitance that the sizing counts is missing. The rows are held on the extracted netlist, where f3db reaches 1.344 MHz at that crossing (Margins on the extracted netlist below).

An earlier table of this section came from `signoff run signoff/lowpass.toml` on the schematic on 2026-12-21, before the capacitors were sized on the extraction. It read 0.990 MHz, 39.89 dB and 2.509 kOhm at tt and 27 C where the schematic now reads 1.051 MHz, 38.86 dB and 2.368 kOhm.

The 30-sample mismatch row, seeds 1 to 30, reads 3.79 % on the schematic at tt (limit 5 %), the first 30 samples of the paired run under Mismatch budget, and the mismatch budget below accounts for it.

ngspice can settle the operating point of this block on a false solution, with a sense node of the common-mode loops hundreds of volts or kilovolts outside the supply, because the body of res_xhigh_po is a behavioural resistor whose value falls at large voltages. We saw it at ff with both passives high, in mismatch samples, and on the second of two operating points in one run. Every bench therefore starts the operating point from the block's own levels with `.nodeset` on the inputs, y and the two sense nodes.

The nodeset alone was not enough. In the 300-sample run of `make montecarlo` on the design of commit 9bc42e2 and later, sample 147 (seed 147) did not converge from the nodeset, and ngspice's gmin stepping then settled with sm2 at 1.2 kV and the supply current at -746.5 uA, which read as f3db = 13.0 MHz and a spread of 67.6 %. The same sample converges to the block's own operating point (34.55 uA) when the supplies are stepped up from zero instead. The ac and cm benches and sizing.py therefore set `.options gminsteps=0`, so that a start that fails falls back to source stepping. In the 300 samples of commit d090e94, 71 samples took that fallback and every one settled with the supply current between 30.2 uA and 36.7 uA. A false operating point in the 30 samples of CI would still show, because it moves f3db by an order of magnitude and fails the f3db_spread row. In sample 30 of that row, source stepping also failed on the first operating point, which ngspice then found by its transient fallback (signoff notes it). The ac analysis' own operating point converged by source stepping, and the sample reads 30.17 uA and 0.896 MHz, inside the spread of the other samples.

## Margins on the extracted netlist

The block is laid out from its parts (doc/lowpass_layout.md), and every row runs on Magic's extraction. `signoff run signoff/lowpass.toml` ran the specification's rows at tt, ss and ff at -40, 27 and 85 C on the tree of the commit that re-centred the block on its extraction, on 2026-12-22 (build/signoff/lowpass/spec/values.csv). Each cell gives the schematic's figure of the run before the layout (commit ac016ff) and then the extracted one. The gain is the lowest of the three frequencies. The unit is sized on the extracted netlist with wire resistance, so with capacitance only the extracted f3db reads about 0.5 % above the centre (0.995 MHz at tt and 27 C).

| Corner | f3db (MHz) | gain (dB) | attenuation (dB) | supply (uA) | Zin (kOhm) |
|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | 0.949 / 0.955 | -0.295 / -0.279 | 40.61 / 40.68 | 27.9 / 27.9 | 2.723 / 2.708 |
| tt, 1.8 V, 27 C | 0.990 / 0.995 | -0.277 / -0.262 | 39.89 / 39.97 | 33.9 / 33.9 | 2.509 / 2.496 |
| tt, 1.8 V, 85 C | 0.994 / 0.999 | -0.277 / -0.262 | 39.81 / 39.89 | 38.9 / 38.9 | 2.488 / 2.475 |
| ss, 1.62 V, -40 C | 0.933 / 0.938 | -0.302 / -0.286 | 40.90 / 40.98 | 27.2 / 27.2 | 2.816 / 2.801 |
| ss, 1.62 V, 27 C | 0.977 / 0.982 | -0.282 / -0.267 | 40.11 / 40.19 | 33.3 / 33.3 | 2.575 / 2.561 |
| ss, 1.62 V, 85 C | 0.983 / 0.988 | -0.282 / -0.267 | 39.99 / 40.07 | 38.4 / 38.4 | 2.542 / 2.528 |
| ff, 1.98 V, -40 C | 0.963 / 0.969 | -0.291 / -0.275 | 40.35 / 40.43 | 28.6 / 28.6 | 2.645 / 2.631 |
| ff, 1.98 V, 27 C | 1.001 / 1.006 | -0.274 / -0.260 | 39.70 / 39.77 | 34.5 / 34.5 | 2.455 / 2.441 |
| ff, 1.98 V, 85 C | 1.003 / 1.009 | -0.274 / -0.260 | 39.65 / 39.73 | 39.4 / 39.4 | 2.444 / 2.430 |
| limit | 0.7 to 1.4 | -1.5 to 1.5 | at least 30 | at most 50 | at most 5 |

The 30-sample mismatch row reads 2.90 % on the extracted netlist, within its 5 %. `signoff run signoff/lowpass_crossings.toml` in the same tree met every row at every crossing and temperature: f3db from 0.730 MHz (ss with both passives high at -40 C) to 1.344 MHz (ff with both passives low at 85 C), Zin at most 4.07 kOhm there, and the supply at most 46.7 uA (ff with both passives low at 85 C). The worst margin of f3db is 0.030 MHz at the low side and 0.056 MHz at the high side with capacitance only. signoff/lowpass_centre.toml read 0.9895 MHz with wire resistance at tt and 27 C, within 0.5 % of 0.990 MHz, and 0.7265 MHz at ss with both passives high at -40 C. Those crossings left out ff at 1.62 V with both passives high, where f3db is least at -40 C, and the datasheet gives the margin there.

### Half of the capacitor array open

The planted fault half_capacitors of signoff/lowpass.toml draws 8 of the 16 units of lp_c2 and 16 of the 32 of lp_c3 without the via3 of their top plates (tests/faults/lowpass_half_capacitors.patch). Every other shape stays, so each of those units keeps its bottom plate on its net, and the extraction keeps all of the wiring capacitance of the inputs and of y. The patch's hand figure is 1.81 MHz at tt and 27 C with the fixed capacitance of the nodes, and 1.99 MHz without it. `signoff run signoff/lowpass.toml --only faults -j 2` on the tree of commit 766ba09 (2026-12-22, 438 s for the seven faults) caught it by spec:f3db at all 9 points, from 1.735 MHz to 1.866 MHz, and 1.841 MHz at tt and 27 C, 1.7 % above the hand figure.

Each floating top plate is a node with no DC path, so the operating point's matrix is singular. ngspice then falls back to a transient operating point, and the bench prints a supply current of 31.67 uA at tt and 27 C. A scratch run of the same extracted netlist with `.options rshunt=1e15` settled directly and read 33.93 uA and 1.8412 MHz, and the intact extraction read 33.93 uA and 0.9952 MHz with that option as without it. So f3db is the block's, and the supply figure of the fault run is not. An earlier version of the patch also left out the bottom plates' tabs and via2, so 25 fF of the wiring capacitors on the inputs and 48 fF of those on y left with them (each capacitor counted once), and it read 1.865 MHz.

### Skewed corners

The specification's corners and the crossings of the bias study leave out the skewed process corners, sf and fs, and the supply ends other than each corner's own. We ran the ac, cm and start-up benches once at sf and fs at 1.62 V and at 1.98 V, each at -40, 27 and 85 C, with `signoff run signoff/lowpass_skewed.toml` on Magic's extraction with capacitance only (a clone of commit a8df132, 2026-12-22 07:10 UTC, 225 s on 2 cores, SIGNOFF PASS). signoff/lowpass_skewed.toml is not one of the Makefile's CONFIGS. Every row held at every point. Each cell gives the least and the greatest figure over the three temperatures, with the temperature of each in parentheses.

| Row | sf, 1.62 V | sf, 1.98 V | fs, 1.62 V | fs, 1.98 V | Limit |
|---|---|---|---|---|---|
| f3db (MHz) | 0.931 (-40) to 0.983 (85) | 0.974 (-40) to 1.014 (85) | 0.934 (-40) to 0.984 (85) | 0.975 (-40) to 1.014 (85) | 0.7 to 1.4 |
| gain (dB) | -0.295 (-40) to -0.228 (85) | -0.274 (-40) to -0.218 (85) | -0.287 (-40) to -0.222 (27) | -0.266 (-40) to -0.212 (85) | -1.5 to 1.5 |
| attenuation (dB) | 40.16 (85) | 39.63 (85) | 40.15 (85) | 39.65 (85) | at least 30 |
| supply (uA) | 38.02 (85) | 39.58 (85) | 38.20 (85) | 39.74 (85) | at most 50 |
| Zin (kOhm) | 2.840 (-40) | 2.604 (-40) | 2.825 (-40) | 2.598 (-40) | at most 5 |
| settling, every step and loop (us) | 0.70 (85) | 0.68 (85) | 0.72 (85) | 0.70 (85) | at most 2 |
| current step, input, overshoot (mV) | 13.32 (-40) | 13.45 (-40) | 13.24 (-40) | 13.40 (-40) | at most 40 |
| current step, y, overshoot (mV) | 2.47 (-40) | 2.47 (-40) | 2.50 (-40) | 2.48 (-40) | at most 4 |
| vdd step, input, overshoot (mV) | 2.29 (85) | 3.12 (85) | 2.48 (27) | 3.14 (85) | at most 5 |
| vdd step, y, overshoot (mV) | 2.28 (85) | 2.29 (85) | 2.52 (85) | 2.54 (85) | at most 4.5 |
| start-up supply (uA) | 26.97 (-40) to 38.02 (85) | 28.67 (-40) to 39.58 (85) | 27.17 (-40) to 38.20 (85) | 28.87 (-40) to 39.74 (85) | 20 to 50 |
| start-up common mode, input and y (V) | 0.855 (-40) to 0.921 (85) | 0.885 (-40) to 0.952 (85) | 0.919 (-40) to 0.986 (85) | 0.947 (-40) to 1.014 (85) | 0.8 to 1.05 |
| start-up settling (us) | 0 | 0 | 0 | 0 | at most 5 |

- No row missed, so no corner had to be mended.
- The point nearest to a limit is fs at 1.98 V and 85 C, where the common mode of the inputs and of y reads 1.014 V against the start-up rows' 1.05 V (36 mV of margin, 14 % of the window). The fast pmos loads and the slow nmos reference raise the level that the loops hold. That corner, fs_high_supply, is kept in signoff/lowpass_crossings.toml, where CI holds every row at it at -40, 27 and 85 C.
- The supply reads 39.74 uA there, below the 46.7 uA of ff with both passives low at 85 C, which remains the greatest.
- The input and y common modes read alike to six digits at every point. Both loops hold their nodes to the same reference (the replica's Vgs), and a scratch operating point of the schematic at tt and 27 C read 0.93426 V on inp, inn, yp, yn and both sense midpoints alike to seven digits.

### Wire resistance

We ran the ac bench once on the extraction with wire resistance at tt and 27 C (`signoff sim` with `parasitics = "rc"`, on the tree of the unit of 9.27 um, 2026-12-22) beside the capacitance-only extraction of the same layout.

| Figure | c | rc | Change | A tenth of the row's margin |
|---|---|---|---|---|
| f3db | 0.9903 MHz | 0.9846 MHz | -0.57 % | 0.029 MHz for the f3db row, 0.0005 MHz for the centring row |
| gain at 300 kHz | -0.263 dB | -0.259 dB | +0.004 dB | 0.12 dB |
| attenuation | 40.05 dB | 40.03 dB | -0.02 dB | 1.0 dB |
| supply | 33.93 uA | 34.03 uA | +0.3 % | 1.6 uA |
| Zin | 2.508 kOhm | 2.514 kOhm | +0.2 % | 0.25 kOhm |

At tt and 27 C every row of the specification moves by under a tenth of its margin. At ss with both passives high at -40 C f3db falls from 0.7298 MHz to 0.7265 MHz, 11 % of its margin, and the centring row would move by more than its whole tolerance. At the crossing that binds f3db, ff at 1.62 V with both passives high at -40 C, the named runs of signoff/lowpass_crossings.toml and signoff/lowpass_centre.toml at commit 741ff58 read 0.7214 MHz and 0.7184 MHz, 14 % of the margin. These two rows therefore run with wire resistance in signoff/lowpass_centre.toml, the unit is sized on that extraction, and signoff/lowpass.toml and signoff/lowpass_crossings.toml keep capacitance only. The common-mode benches were not run with wire resistance. The extraction with resistance holds about 15,000 resistors, and a run of the cm bench on it took several times as long as on the capacitance-only netlist, too long for CI at every point.

### Common-mode loops on the extracted netlist

The first extraction of the block missed three of the project's overshoot rows, and the cause of each was found by running the cm bench on the extracted netlist with groups of its wiring capacitors removed (scratch runs on 2026-12-21 and 2026-12-22).

| Run, worst point | current step, y | vdd step, input | vdd step, y |
|---|---|---|---|
| schematic, run of commit ac016ff | 1.50 mV | 3.43 mV | 3.61 mV |
| first extraction, one MIM array | 4.83 mV (ff, -40 C) | 13.68 mV (ff, 85 C) | 10.89 mV (ff, 85 C) |
| same, all wiring capacitors removed, ss and 85 C | 1.15 mV | 4.54 mV | 4.66 mV |
| same, the inputs' capacitors to y removed, ff and -40 C | 2.11 mV | | |
| same, the bias nets' capacitors removed, ff and -40 C | 5.26 mV | | |
| attempt 1: channels with nb beside vss and pb, cmg1, cmg2 beside vdd | 4.83 mV | 8.82 mV (ss, 85 C) | 7.28 mV (ff, 85 C) |
| attempt 2: gate capacitors on pg, pb and nb (about 2 pF ideal capacitors first, then the MOS gates) | 4.76 mV | 2.27 mV | 2.34 mV |
| attempt 3: C2 and C3 in arrays of their own (this design) | 2.53 mV (ss, -40 C) | 3.22 mV (ff, 85 C) | 2.41 mV (ff, 85 C) |
| limit | 4 mV | 5 mV | 4.5 mV |

- The y loop's overshoot after the inputs' common-mode step came from the 168 fF between the nets of C2 and those of C3 in the one MIM array, which carried the 46 mV step of the inputs' common mode into y. The bias nets' wiring had no part in it: removing it made the overshoot worse. With C2 and C3 in two arrays the coupling between the inputs and y is the channels' and bridges' few fF, and the row reads 2.5 mV.
- The overshoot after a vdd step came from the bias. The wiring and the drain and source areas that Magic gives each device hold the mirror gates pg and pb back from vdd and push the tails' gate nb, so the tails and the loads part until the loops correct them. Without any wiring the y row still read 4.66 mV at ss and 85 C, so routing alone could not mend it. Gate capacitors hold pg and pb to vdd and nb to vss (lp_byp_p and lp_byp_n in lp_bias, 24/5 um, two fingers, 1.34 pF to 1.46 pF on the pmos gates and 1.69 pF to 1.73 pF on nb as cgg at the operating points of tt, ss and ff from -40 C to 85 C; the pmos gates sit only 40 mV to 80 mV beyond their threshold), and the rows read 2.1 mV to 3.2 mV. They lengthen the vdd step's settling from 0.45 us to 0.72 us, against the 2 us limit, and leave the start-up rows as they were.
- Adding 250 fF to 320 fF from each input and y node to vss on the schematic left the vdd step's overshoot at 2.65 mV at ff and 85 C, so the grounded capacitance of those nodes is not a cause.

| Row | Worst on the extracted netlist | Limit |
|---|---|---|
| current step, input, overshoot | 13.40 mV (ff, -40 C) | 40 mV |
| current step, y, overshoot | 2.53 mV (ss, -40 C) | 4 mV |
| vdd step, input, overshoot | 3.22 mV (ff, 85 C) | 5 mV |
| vdd step, y, overshoot | 2.41 mV (ff, 85 C) | 4.5 mV |
| settling, every step and loop | 0.72 us (vdd step, y, ss, 85 C) | 2 us |

These are the worst of the specification's 9 points in the run named above. At the crossings the worst are 16.3 mV, 3.21 mV, 3.30 mV and 2.62 mV and a settling of 0.81 us (signoff/lowpass_crossings.toml, same tree).

## Mismatch budget

f3db goes as gm1 gm2 / (gmR C3), so the reference, the distribution and each tail count in full, and the budget is taken from the circuit itself. sizing.py lists every draw of the kit's mismatch model in the schematic netlist (361 sources): the threshold of every MOS finger, the area capacitance of every MIM unit, and the body and the heads of every poly resistor segment. Each sigma is the kit's own expression (models_global.spice and the device subcircuits, with the size factor that nfet_01v8 puts on its threshold). One ngspice run at tt and 27 C then moves each source by one sigma up and one sigma down, alone, and measures f3db each time. A source's weight is half the swing of f3db over f3db as drawn, and the budget is the root sum of squares of the weights. A source that reaches every tail (the reference, the copy and the nb diode) is one source and is counted once.

| Instance | Cell | Sources | sigma over mean of f3db |
|---|---|---|---|
| xbias.xrefp | lp_ref_pmirror, the reference's pmos mirror | 10 | 2.065 % |
| xbias.xrefn1 | lp_ref_n1, the reference's single nmos | 1 | 1.372 % |
| xbias.xdnb | lp_nunit, the nb diode of every tail | 1 | 1.204 % |
| xbias.xdcopy | lp_ref_pcopy, the copy to nb | 8 | 0.865 % |
| xg2.xtail, xgr.xtail, xg1.xtail | lp_ntail, the tails of G2, GR and G1 | 2 each | 0.778 %, 0.761 %, 0.738 % |
| xbias.xrefn8 | lp_ref_n8 | 8 | 0.486 % |
| xbias.xdpb, xbias.xcrp, xbias.xdpbn | pb diode, common-mode reference source, pb copy | 4, 2, 1 | 0.201 %, 0.163 %, 0.127 % |
| xbias.xrefr | lp_rbias, bodies and heads | 20 | 0.124 % |
| the other cell instances | loads, pairs, loops, capacitors, gate capacitors, start-up | 300 | 0.10 % together |
| total | | 361 | 3.227 % |
| `make montecarlo`, 300 samples on the schematic | | | 3.502 % |
| 300 samples on the extracted netlist, Magic's device order at commit dbe92ba | | | 3.036 % |
| paired run, 600 samples on the schematic | | | 3.332 % |
| paired run, 599 samples on the extracted netlist in the schematic's device order | | | 3.321 % |

The weights are from `python3 designs/lowpass/sizing.py` on the tree of commit dbe92ba on 2026-12-22 (the block with lp_c2, lp_c3 and the gate capacitors). The first budget, at commit 2a3ada7 before the split into parts, gave 3.228 % from 339 sources with the same weights to the digits shown. The 300-sample figure on the schematic is from `make montecarlo` at commit dbe92ba (sigma 0.0368 MHz, f3db 0.941 MHz to 1.154 MHz), recorded in designs/lowpass/montecarlo.toml, and the one on the extracted netlist from `signoff sim signoff/lowpass.toml ac --corner tt --samples 300` at the same commit (sigma 0.0303 MHz, f3db 0.910 MHz to 1.076 MHz). A sigma taken from 300 samples has a standard error of 1/sqrt(598) of itself, or 0.14 points here. The budget lies 1.9 standard errors below the schematic's figure, and at commit d090e94, before the parts, the figure was 3.429 % and the budget 1.4 standard errors below it. The paired run below takes the same seeds to 600 samples, and its first 300 read 3.502 % again. Over all 600 the schematic reads 3.332 % with a standard error of 0.096 points, and the budget lies 0.105 points, or 1.1 standard errors, below it. The 0.2 points of second-order effects that the 300-sample figures suggested therefore lie within the scatter of 600 samples.

`tests/test_mismatch_budget.py` runs the budget and holds it within two standard errors of the figure in designs/lowpass/montecarlo.toml, and the weights of the earlier budget (2.72 %) lie 5.5 standard errors below it and fail. That reference still stands. It is the 300-sample figure of make montecarlo at commit dbe92ba, the paired run reproduces it from the same seeds on an unchanged schematic netlist, and the window of two standard errors is that of its own 300 samples. The budget passes it with 0.011 points to spare, because these 300 samples lie high. Against the 600-sample figure it would pass with 0.087 points to spare, and the earlier weights would lie 6.4 standard errors below and still fail, so a record of 600 samples from make montecarlo would make the test less marginal without weakening it.

The extracted netlist read 0.47 points lower than the schematic at commit dbe92ba. The two figures were independent samples, and the paired run below shows both netlists at the same spread. In sample 163 of the extracted run, source stepping settled the first operating point on a false solution with a supply current of -502 uA, and the ac analysis' own operating point found the block's (f3db 1.017 MHz). That sample's f3db is the block's, and no row of the run reads its false supply current.

The largest source is the reference's pmos mirror, and the earlier budget had it wrong. Its four diode fingers set pg, which is also the gate of the copy to nb, so each diode finger moves the PTAT loop and the copy at once (-0.47 %/mV of f3db per finger, against +0.17 %/mV for each of the mirror's output fingers and +0.15 %/mV for each of the copy's eight fingers). The earlier budget took the mirror through the loop alone and gave the copy four fingers where lp_ref_pcopy has eight. Its tails were weighted 0.25, 0.5 and 0.5, and the perturbation gives +0.41 %/mV, -0.40 %/mV and -0.42 %/mV a finger for GR, G1 and G2, so each tail counts in full. GO's tail moves f3db by under 0.001 %. The resistors and capacitors add 0.13 % together, most of it the bodies and heads of lp_rbias. No source of the spread is left unexplained beyond the Monte Carlo figure's own confidence.

One weight is compared with a hand figure in the test. A threshold step on lp_ref_n1 adds to the 77.5 mV across lp_rbias at tt and 27 C, so the reference current and every gm move by sigma over that voltage. lp_ref_n1's sigma of 1.254 mV gives 1.62 % by hand calculation and 1.37 % by perturbation, in the same sense. The pairs run near moderate inversion, where gm grows a little more slowly than the current.

The architecture aimed at 3.5 %. The budget meets it by 0.27 points, the 300 samples on the schematic read it exactly and the 600 samples of the paired run read 3.33 %, so the aim is met with a margin of about 0.17 points, under two standard errors. A sample of 30 scatters about 13 % about the true spread. The 30-sample row (limit 5 %, seeds 1 to 30) read 4.00 % on the schematic in the run of 2026-12-21, and reads 3.79 % on the schematic and 3.24 % on the extracted netlist in Magic's order at commit 766ba09 (2.90 % at commit dbe92ba).

### Schematic and extraction under the same draws

signoff runs mismatch sample N with `.option seed=N` and the kit's mismatch switch on (MC_MM_SWITCH=1 in each run's deck). The kit's device subcircuits draw their mismatch with AGAUSS, and ngspice draws in the order in which it expands the devices of the netlist, so a device takes the draw of its place in that order. The schematic lists its 305 kit devices part by part, starting with the fingers of lp_ref_pmirror (xbias.xrefp.xout1, xout2, xin1 and so on). Magic's netlist lists the same 305 devices in the order of its extraction, starting with a finger of lp_ref_pcopy (X0), a finger of lp_ref_n8 (X1) and a finger of G2's pair (X2). Under one seed each device therefore takes another draw in the two netlists, and their spreads are independent estimates. At commit dbe92ba they read 3.502 % and 3.036 %, 0.47 points apart, and the standard error of a difference of two independent 300-sample figures is 0.19 points, so they lay 2.5 standard errors apart. Magic's order also moves with the layout. The commits after dbe92ba that move the drawing's origin and add labels leave 8 of the 305 devices in their place, and the extraction of commit 766ba09 reads 3.438 % over the same 300 seeds and 3.384 % (standard error 0.098 points) over 600.

designs/lowpass/reorder.py pairs the draws. It matches each device of the extraction with the schematic's device of the same model, size and connections, by colour refinement over both netlists from the nets that carry the same name in both, with drain and source, and the two ends of a resistor, interchangeable. It checks that the matching maps the nets one to one and writes the extracted netlist with its devices in the schematic's order (build/paired/lowpass.spice) and a configuration that gives it to signoff as the lowpass's extracted netlist (build/paired/lowpass_paired.toml). Fingers with the same connections are interchangeable, so which of them takes which draw changes only their drain and source areas. An ngspice run of both netlists under seeds 1 and 7 gave each of the 305 devices the same threshold shift, MIM capacitance or resistance in both, where Magic's order gave 1 of 305 the same value. `tests/test_reorder.py` holds the matching on a small block, refuses a device connected otherwise, a missing device and an unknown model, and runs ngspice to show that the reordered netlist takes the schematic's draws and Magic's order does not.

The paired run was made on the tree of commit 6dcc43b on 2026-12-22 with 2 cores, after `make lowpass`, `signoff extract signoff/lowpass.toml` and `python3 designs/lowpass/reorder.py`:

| Run | Command | Wall time |
|---|---|---|
| schematic | `signoff sim signoff/lowpass.toml ac --schematic --corner tt --samples 600 -j 2` | 244 s |
| extraction, the schematic's order | `signoff sim build/paired/lowpass_paired.toml ac --corner tt --samples 600 -j 2` | 258 s |
| extraction, Magic's order, commit 766ba09 | `signoff sim signoff/lowpass.toml ac --corner tt --samples 600 -j 2` | 251 s |

| Netlist | Samples | sigma over mean of f3db | Standard error | Mean f3db |
|---|---|---|---|---|
| schematic | 600 | 3.332 % | 0.096 points | 1.0513 MHz |
| schematic | 599 | 3.328 % | 0.096 points | 1.0512 MHz |
| extraction, the schematic's order | 599 | 3.321 % | 0.096 points | 0.9954 MHz |
| extraction, Magic's order | 600 | 3.384 % | 0.098 points | 0.9945 MHz |

- In sample 287 the extraction's ac analysis settled on a false operating point (gain -173 dB, Zin 42 ohm, with the schematic's supply current of 35.11 uA), so f3db had no value and signoff reported the spread of that run as not measured. The paired figures are therefore taken over the other 599 samples, from each sample's run.log.
- In every sample the extraction's f3db is 0.9469 of the schematic's, with a standard deviation of 0.00018 over the samples. The two netlists' f3db correlate with r = 0.99999, so the standard error of the difference of their spreads is 0.0007 points, and the 0.007 points between them are what the layout does to the relative spread. Over the first 299 samples they read 3.495 % and 3.488 %.
- The schematic and the extraction in Magic's order, 600 samples each, read 3.332 % and 3.384 %, 0.4 standard errors of a difference apart.

So the extraction's lower spread at commit dbe92ba was the scatter of two independent estimates. The budget of the schematic lies within one standard error of the extracted netlist's paired figure as well.

### The floorplan of two axes

`make montecarlo` on a clean clone of commit 5685ee2 (2026-12-22, 3 cores, 172 s), the floorplan of two axes with the folded lp_bias and the unit of 9.23 um (doc/lowpass_layout.md):

| Netlist | Samples measured | sigma over mean of f3db | f3db (MHz) |
|---|---|---|---|
| schematic | 300 of 300 | 3.406 % | 0.949 to 1.141 |
| extraction with capacitance only | 298 of 300 | 3.095 % | 0.914 to 1.083 |

- designs/lowpass/montecarlo.toml now records the schematic's 3.406 %. The budget of `python3 designs/lowpass/sizing.py` at the same commit is 3.228 % over 393 sources (lp_rcm's 32 segments add sources), 0.178 points or 1.3 standard errors below it, and tests/test_mismatch_budget.py passes.
- In samples 69 and 228 of the extraction the ac analysis settled on a false operating point, as in sample 287 of the paired run (gain -197 dB at 100 kHz, Zin 57 ohm, with a supply current of 35.79 uA in sample 69), so f3db had no value, signoff reported the spread as not measured and `make montecarlo` stopped with an error after recording the schematic. The 3.095 % is taken over the other 298 samples from each sample's run.log. Design review D22 keeps this open.
- lp_rcm's 32 segments and Magic's device order on the new layout give each seed other draws than before, so these figures are new samples, not a repeat of the ones above.

## Common-mode loops

`benches/cm.sp` runs one transient from the operating point. At 5 us a common-mode current of 0.5 uA steps into each input, and at 25 us vdd steps up by 50 mV, each in 10 ns. For the input common mode, (v(inp) + v(inn)) / 2, and the y common mode, (v(yp) + v(yn)) / 2, it prints after each step the shift, the overshoot (the largest excursion beyond the range from the value before the step to the final value) and the settling time into a band of 1 mV or 10 % of the shift, whichever is larger. A loop still moving at the end of its 19.9 us window reads 15 us or more. The bench and its comparison with an ideal model of known loops are in tests/test_cm_bench.py.

Each loop drives only a quarter of the load current, which keeps its gain low (31 dB for the input loop and 43 dB to 51 dB for the y loop), and the capacitor across each sense resistor cancels the pole of the sense node. The loop gain was measured by breaking each loop at the sense gate of its CMFB pair, with an inductor for DC and the AC injected through a capacitor, and a copy of the pair's sense side keeping the gate's load (a scratch deck run at tt, ss and ff at -40 and 85 C on 2026-12-21).

| Loop | unity gain | phase margin | gain margin |
|---|---|---|---|
| inputs | 12.5 MHz to 15.5 MHz | 59 to 65 degrees | 20 dB |
| y | 7.8 MHz to 9.5 MHz | 72 to 73 degrees | 24 dB |

The first design also had 0.41 pF from each loop's pmos gate to vdd, meant to slow the loops. A review of that design found that it lowered the second pole instead, to 25 to 34 degrees of margin, and that both loops rang after the current step. Those capacitors are gone. The y loop's measurement failed at tt and 85 C, where its DC gain read -16 dB, so that point is not in the table.

The rows are the project's own, held at every corner and crossing at -40, 27 and 85 C.

| Row | Limit | Why |
|---|---|---|
| settling, each step and each loop | at most 2 us | a common-mode disturbance must be gone within a few periods of the 1 MHz band, and a loop still moving at the end of the window reads 15 us or more |
| overshoot of the input common mode, current step | at most 40 mV | the design with the gate capacitors (27 degrees) read 59 mV to 117 mV, and the review's run with them doubled (20 degrees) 129 mV, while the loop at 59 degrees and more reads 16 mV at most |
| overshoot of the y common mode, current step | at most 4 mV | the design with the gate capacitors (32 degrees) read 4.9 mV to 8.3 mV |
| overshoot of the input common mode, vdd step | at most 5 mV | the design with the gate capacitors read 5.9 mV to 8.6 mV |
| overshoot of the y common mode, vdd step | at most 4.5 mV | the design with the gate capacitors read 5.1 mV to 6.2 mV |

The figures of the design with the gate capacitors are from the last `signoff run signoff/lowpass.toml` before they were removed, on 2026-12-21, over the same 36 points.

Figures from the final `signoff run signoff/lowpass.toml` on 2026-12-21, on the schematic, over the three corners and the nine crossings, each at -40, 27 and 85 C (build/signoff/lowpass/spec/values.csv).

| Row | Best | Worst | Limit |
|---|---|---|---|
| current step, input, overshoot | 9.74 mV | 15.36 mV (tt, res high and cap low, -40 C) | 40 mV |
| current step, input, settling | 0.046 us | 0.100 us (ss, passives high, -40 C) | 2 us |
| current step, y, overshoot | 0.31 mV | 1.91 mV (tt, res high and cap low, -40 C) | 4 mV |
| current step, y, settling | 0.064 us | 0.125 us (ss, passives high, -40 C) | 2 us |
| vdd step, input, overshoot | 2.93 mV | 3.44 mV (tt, res high and cap low, -40 C) | 5 mV |
| vdd step, input, settling | 0.176 us | 0.250 us (ss, passives high, -40 C) | 2 us |
| vdd step, y, overshoot | 2.99 mV | 3.62 mV (ss, passives high, -40 C) | 4.5 mV |
| vdd step, y, settling | 0.185 us | 0.263 us (ss, passives high, -40 C) | 2 us |

A loop drives a quarter of the load current, so its range is limited. The review found that at ss, -40 C and 1.62 V a common-mode current of 1 uA into each input, twice the bench's step, leaves the controlled loads at 1.8 nA and moves the input common mode from 0.903 V to 1.123 V, and that -1 uA takes the tails of GR and G1 out of saturation. The mixer's DC common-mode current is not stated in the specification or the architecture, and the block is held to 0.5 uA a side only.

## Start-up

`benches/startup.sp` ramps vdd from 0 V to the corner's supply in 10 us, and in a second run in 1 ms. Both runs start from all-zero initial conditions (`uic`), so the reference starts from zero current and only the start-up branch can wake it. The inputs are fed by zero current sources and the outputs are held at 0.9 V, as in the ac bench. 20 us after the end of each ramp the bench prints the supply current, the input common mode, (v(inp) + v(inn)) / 2, and the y common mode, (v(yp) + v(yn)) / 2. It also prints the settling time, the time from the end of the ramp until the supply current stays within a fixed band of 20 uA to 50 uA. A current still outside the band at the end reads the whole hold of 20 us, so a reference that stays off can never read a short settling time. A run that stops short prints the names of its figures with no number. The time step is at most 7.5 ns in the 10 us run and 255 ns in the 1 ms run. The bench and its comparison with an ideal model are described in the tests (tests/test_startup_bench.py).

| Figure | 10 us ramp | 1 ms ramp |
|---|---|---|
| supply current (uA) | idd10u_ua | idd1m_ua |
| input common mode (V) | cmin10u_v | cmin1m_v |
| y common mode (V) | cmy10u_v | cmy1m_v |
| settling of the supply current (us) | settle10u_us | settle1m_us |

The rows are the project's own, held at every corner and crossing at -40, 27 and 85 C.

| Row | Limit | Why |
|---|---|---|
| supply current, each ramp | 20 uA to 50 uA | the block draws 23.6 uA to 46.7 uA over its corners, crossings and temperatures, and a reference stuck at zero current leaves it under 2 nA. 50 uA is the specification's supply limit |
| input and y common mode, each ramp | 0.80 V to 1.05 V | the operating points lie at 0.871 V to 0.983 V, and a block whose reference is off leaves both common modes below 0.12 V, so the band is wide enough to hold a small move of the common-mode reference and still separates the two states by 0.68 V |
| settling of the supply current, each ramp | at most 5 us | the start-up branch must have the block running within a few us of a full supply, and a reference woken by leakage alone takes hundreds of us |

Figures from `signoff run signoff/lowpass.toml` on the tree of commit dbe92ba, on 2026-12-22, on the extracted netlist (build/signoff/lowpass/spec/values.csv). The 1 ms ramp gives the same figures as the 10 us ramp to the five digits printed.

| Corner | supply (uA) | input common mode (V) | y common mode (V) | settling (us) |
|---|---|---|---|---|
| tt, 1.8 V, -40 C | 27.93 | 0.903 | 0.903 | 0 |
| tt, 1.8 V, 27 C | 33.93 | 0.934 | 0.934 | 0 |
| tt, 1.8 V, 85 C | 38.90 | 0.969 | 0.969 | 0 |
| ss, 1.62 V, -40 C | 27.24 | 0.904 | 0.904 | 0 |
| ss, 1.62 V, 27 C | 33.32 | 0.935 | 0.935 | 0 |
| ss, 1.62 V, 85 C | 38.36 | 0.970 | 0.970 | 0 |
| ff, 1.98 V, -40 C | 28.62 | 0.900 | 0.900 | 0 |
| ff, 1.98 V, 27 C | 34.51 | 0.931 | 0.931 | 0 |
| ff, 1.98 V, 85 C | 39.42 | 0.966 | 0.966 | 0 |

Over the nine crossings the supply lies at 23.6 uA (ss, passives high, -40 C) to 46.7 uA (ff, passives low, 85 C) and the common modes at 0.871 V (ff at 1.62 V, -40 C) to 0.983 V (res low and cap high, 85 C), and every point settles in 0 us, because the current is in its band before the ramp ends. The figures equal the operating point of the ac bench.

### Without the start-up device

The planted fault no_startup of signoff/lowpass.toml deletes xsuk from the schematic and the layout alike (tests/faults/lowpass_no_startup.patch), and every CI run shows the 10 us row failing at all 9 points. On the extracted netlist at commit dbe92ba it read 0.0014 uA at tt and 27 C, against the patch's bound of 2 nA, and 0.00137 uA in the faults run of commit 766ba09 (`signoff run signoff/lowpass.toml --only faults -j 2`, 2026-12-22). Before the layout we deleted xsuk in a copy of the project under /tmp, rebuilt the netlist with `make lowpass` and ran `signoff sim signoff/lowpass.toml startup --schematic --corner CORNER --at temp=-40,27,85` there on 2026-12-21.

| Corner | 10 us: supply (uA) | input cm (V) | y cm (V) | settling (us) | 1 ms: supply (uA) | input cm (V) | y cm (V) | settling (us) |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 0.00012 | 0.042 | 0.057 | 20 | 0.00012 | 0.098 | 0.087 | 20 |
| tt, 27 C | 0.00016 | 0.042 | 0.059 | 20 | 0.00017 | 0.090 | 0.084 | 20 |
| tt, 85 C | 0.00077 | 0.039 | 0.056 | 20 | 38.85 | 0.969 | 0.969 | 0 |
| ss, -40 C | 0.00010 | 0.038 | 0.053 | 20 | 0.00010 | 0.087 | 0.079 | 20 |
| ss, 27 C | 0.00012 | 0.039 | 0.055 | 20 | 0.00013 | 0.082 | 0.078 | 20 |
| ss, 85 C | 0.00048 | 0.036 | 0.053 | 20 | 0.00034 | 0.051 | 0.058 | 20 |
| ff, -40 C | 0.00015 | 0.046 | 0.062 | 20 | 0.00014 | 0.110 | 0.096 | 20 |
| ff, 27 C | 0.00025 | 0.046 | 0.063 | 20 | 0.00024 | 0.099 | 0.091 | 20 |
| ff, 85 C | 0.00120 | 0.042 | 0.060 | 20 | 39.36 | 0.966 | 0.966 | 0 |

The 10 us run fails every row at every point. The 1 ms run stays off except at tt and ff at 85 C, where the block wakes before the ramp ends and passes that run's rows. It wakes through leakage. While the reference is off, ng sits near ground and the only current in lp_ref_n8 is its off-state current, which pulls pg away from vdd. At 85 C that current is about thirteen times larger than at 27 C, the loop gain around the reference passes one while vdd rises, and the loop regenerates from picoamperes over a few hundred us. So the 10 us rows catch a missing start-up device at every point, and the 1 ms rows at seven of nine.

The patch's 2 nA is a bound read from these runs, not a hand figure. We ran the stopped state once more in scratch decks, the fault's netlists of commit 766ba09 with the bench's sources and 10 us ramp, held to 2 ms at tt and 27 C (2026-12-22), to see what the current is.

| Netlist | 30 us | 100 us | 300 us | 2 ms |
|---|---|---|---|---|
| schematic | 0.170 nA | 0.171 nA | 0.173 nA | 0.186 nA |
| schematic, ngspice's gmin at 1e-15 S in place of 1e-12 S | 0.058 nA | 0.057 nA | 0.052 nA | 0.038 nA |
| extracted | 1.369 nA | 0.752 nA | 0.399 nA | 0.192 nA |
| extracted, without its 320 wiring capacitors | 0.175 nA | 0.176 nA | 0.177 nA | 0.187 nA |
| extracted, without the drain and source areas of its devices | 1.304 nA | 0.731 nA | 0.396 nA | 0.191 nA |

- About two thirds of the schematic's current at the end of the bench's hold (30 us) is the 1 pS that ngspice places across every junction, not the devices.
- The rest is subthreshold current of the stopped reference. With the smaller gmin, ng sits at 0.107 V, where the eight fingers of lp_ref_n8 carry 43 pA with 1.78 V across them, the common-mode reference's lp_replica_half 7 pA, the start-up's sense device lp_su_sense 5 pA (through the two pull-ups) and lp_ref_n1 4 pA, about 60 pA together, as the run's 58 pA.
- The factor of nine between the extracted netlist and the schematic at 30 us is not a larger leakage. The extraction's wiring capacitance carries a current while the stopped block's nodes drift, and it falls to the schematic's figure within 2 ms. Without the wiring capacitors the extraction reads the schematic's current, and without the drain and source areas it still reads nine times more. Which nets carry that current was not traced.

The outputs are held at 0.9 V from the start, so while vdd is below about 0.5 V the drain junctions of the output loads conduct from the load sources into vdd, and the supply current reads negative (about -1.8 mA at the first time point of the 10 us run at tt and 27 C). This is over long before the reference wakes, and a run with the loads ramped together with vdd entered its band at the same time to within one time step.

## Noise and linearity

`benches/noise.sp` runs `.noise` of the differential output current, copied by two noiseless 1 ohm transresistances from the sources that hold the outputs, against one drive voltage that feeds two noiseless 0.5 S transconductances into inp and out of inn. A volt of input-referred noise is then an ampere of differential input current, as in the ac bench. The bench integrates the input-referred power density from 10 kHz to 1 MHz by the trapezoid rule (`in_noise_na`) and prints the spot density at 100 kHz (`in_density_pa`). `benches/im3.sp` drives two tones of 0.5 uA differential amplitude at 300 kHz and 400 kHz, lets the block settle for 5 us, and takes the Fourier components of the differential output current at 200, 300, 400 and 500 kHz over the next 10 us, a whole period of all four, by integrating it against their cosine and sine. `iip3_ua` is the tone amplitude times the square root of the smaller fundamental over the larger product. Both figures are stretch rows of the specification, with no limit.

| Corner | noise, 10 kHz to 1 MHz (nA) | IIP3 per tone (uA) |
|---|---|---|
| tt, 1.8 V, -40 C / 27 C / 85 C | 4.89 / 5.51 / 5.97 | 10.14 / 12.52 / 14.36 |
| ss, 1.62 V, -40 C / 27 C / 85 C | 4.83 / 5.46 / 5.93 | 9.89 / 12.30 / 14.16 |
| ff, 1.98 V, -40 C / 27 C / 85 C | 4.95 / 5.55 / 6.01 | 10.37 / 12.72 / 14.53 |

The figures are from `signoff run signoff/lowpass.toml` on the extracted netlist, on the tree of the commit that added the two benches, on 2026-12-22.

On the schematic at tt and 27 C the noise bench reads 5.48 nA and 6.69 pA/sqrt(Hz) at 100 kHz. The four input pairs give 91 % of the power at 100 kHz, three quarters of it flicker noise. Over 10 kHz to 1 MHz the pairs' flicker noise gives 47 % of the power, their channel noise 40 % and the pmos loads 13 %, and the tails, the bias and the loops under 0.01 %. A hand calculation of the channel noise, 4 kT gamma gm of each pair and load finger referred to the input (the noise of the y nodes through 1 + 2 s C2 / gm), gives 3.74 pA/sqrt(Hz) with the gamma of the kit's noise model (tnoimod = 1, 1.49 for the pairs near weak inversion and 0.96 for the loads), against 3.79 pA/sqrt(Hz) of channel noise in the bench. That gamma is read from the simulator, so this figure checks only how each device's noise is referred to the input, not the noise itself.

The independent figure is the long-channel one, from the operating point of the schematic at tt and 27 C (ngspice .op with the ac bench's sources, on the tree of commit 766ba09).

- Each of the 32 pair fingers carries 0.617 uA at gm/Id = 22.5 /V. Near weak inversion its channel noise is shot noise, 2 q Id = 1.98e-25 A^2/Hz, which is 4 kT (n/2) gm with n = 1 / (Vt gm/Id) = 1.72.
- GR and G2 (16 fingers) drive the inputs and count once. G1 (8 fingers) drives y and counts |1 + j w 2 C2 / gm|^2 = 1.004 at 100 kHz. GO (8 fingers) drives the outputs and counts 1/|Hi|^2 = 1.052, from the gain of -0.22 dB. The pairs give 1.98e-25 x 32.45 = 6.42e-24 A^2/Hz.
- The pmos loads run in strong inversion (gm/Id = 9.4 /V) with gamma = 2/3. Their gm adds to 93.8 uS at the inputs, 46.9 uS at y and 47.5 uS at the outputs, so they give 4 kT (2/3) (93.8 + 1.004 x 46.9 + 1.052 x 47.5) uS = 2.11e-24 A^2/Hz.
- The sum, 8.53e-24 A^2/Hz, is 2.92 pA/sqrt(Hz), 0.77 of the bench's channel noise. The kit's model gives the pairs 1.73 times and the loads 1.44 times the long-channel noise.

The flicker noise, 5.51 pA/sqrt(Hz) at 100 kHz in the bench, has no hand figure. `tests/test_noise_bench.py` runs the bench on an ideal model whose only noise is a resistor across the inputs and one from an output, and holds both figures within 0.1 % of their closed forms, with the resistor halved as well.

The y-side transconductors G2 and GO limit the linearity. Runs of the schematic with pairs swapped for linear sources at tt and 27 C read 12.92 uA with every pair, 12.99 uA with GR and G1 linear and 57.0 uA with G2 and GO linear. G2 and GO take the same input, so their distortion mostly cancels at the output, and what remains is scaled by |(1 + j w 2 C2 / gm)(j w 2 C3 / gm)| at the product's frequency, 0.258 at 200 kHz and 0.672 at 500 kHz. A DC sweep of one pair on its 4.94 uA tail gives an input intercept of 188 mV, or 10.44 uA times gm, and the hand figure of the block is 10.44 uA over the square root of that factor, 12.73 uA at 500 kHz, where the bench reads 12.92 uA (1.5 % apart). The intercept falls to 9.9 uA at -40 C. That fits the PTAT tails, which carry less current there, but it was not run apart. `tests/test_im3_bench.py` runs the schematic at two tone levels 6 dB apart, whose products move by 18.16 dB and whose intercepts agree within 0.05 dB, and runs an ideal model with a known cubic term whose intercept the bench reads within 0.003 dB of the closed form.

## Verilog-A model

designs/lowpass/lowpass.va models the block by its half circuit, for system simulation where the transistor netlist is too slow. Each transconductor is a current source of gm whose side current is limited to half its tail by a tanh, C2 and C3 are the differential capacitors, and the gyrator's inductor carries a series loss. L and C are solved so that the lossy response keeps the natural frequency f0 and the quality factor q, and its passband gain is then 1 / (1 + gm rloss). The common mode of the inputs and of y is held at vcm through gcm on each node, which the differential half circuit does not see. The supply current is a constant. The model does not follow the supply's turn-on or the outputs' voltage (design review D26), so it holds for vdd within 1.62 V to 1.98 V with the outputs held near 0.9 V.

| Parameter | Default | From |
|---|---|---|
| f0 | 0.990 MHz | the centre of the f3db window that the sizing lands on |
| q | 0.7071 | the sizing's Q |
| gm | 55.44 uS | gm of GR, one side, in the operating point |
| isupply | 33.93 uA | supply current in the operating point |
| rloss | 452 ohm | from \|Zin\| at 1 kHz, r / (1 + gm r) |
| itail | 4.937 uA | drain current of GO, both sides |
| vcm | 0.9343 V | input common mode in the operating point |
| gcm | 11.83 uS | 0.5 uA into each input over the rise of the common mode |

`python3 designs/lowpass/sizing.py` prints these from the schematic at tt and 27 C (the figures above are from `sizing.model_defaults` in the working tree between commits 9f21ad2 and 9d28cf6 on 2026-12-22, on the schematic netlist that is unchanged since commit ab798d2), and `tests/test_lowpass_model.py` holds the model's defaults to them within 0.5 % in every CI run. `make model` compiles the model with OpenVAF to build/va/lowpass.osdi, and designs/lowpass/lowpass_model.spice places it as lowpass_model. `benches/model.sp` drives the extracted block and the model from the same sources in one run at tt and 27 C, and the rows model_* of signoff/lowpass.toml hold each figure of the model within 5 % of the block's and the phase of the gain within 10 degrees. `signoff run signoff/lowpass.toml` at commit 9d28cf6 on 2026-12-22 read:

| Figure | Extracted netlist | Model | Model over block |
|---|---|---|---|
| f3db | 0.9952 MHz | 0.9888 MHz | 0.9936 |
| gain at 10 kHz, 100 kHz, 300 kHz | -0.219, -0.221, -0.262 dB | -0.215, -0.215, -0.251 dB | 1.0005, 1.0006, 1.0012 |
| \|Zin\| at 10 kHz, 100 kHz, 1 MHz | 504.2 ohm, 2.496 kOhm, 17.31 kOhm | 509.1 ohm, 2.583 kOhm, 17.82 kOhm | 1.0097, 1.0347, 1.0290 |
| phase of the gain, model over block, at 10 kHz, 300 kHz, 1 MHz | | | -0.002, -0.109, -0.664 degrees |
| resonance of Zin | 0.9888 MHz | 0.9777 MHz | 0.9887 |
| supply current | 33.93 uA | 33.93 uA | 1.0001 |

Zin at 100 kHz is the nearest to its limit. The model's inductor is that of the sizing's C3 and gm, and the block's reads about 3 % lower there. The faults model_f0_doubled, model_resonance_moved and model_outputs_swapped of the same configuration were caught in the same run by the rows they name: f0 doubled by model_f3db (ratio 1.987), the resonance of Zin moved by 11 % by model_resonance (0.887) while f3db and the gains stay inside their rows (scratch runs of the same patch), and the outputs swapped by model_phase (179.3 to 180 degrees).

The tests compare the model with hand figures and with a second simulation. With rloss at zero it meets the closed forms of the ideal half circuit, and the ideal SPICE model of tests/cases/lowpass_ideal.spice, as closely as the ac bench's own tests. With the loss its gains and Zin at 100 kHz meet the lossy formula within 0.002 dB and 0.1 %. A 200 kHz tone of 0.1 uA a side swings the output by 4 |Hi| times the amplitude within 1 %, and one of 20 uA a side by twice the tail within 2 %. A scratch run of the same tones beside the extracted block at tt and 27 C (the extracted netlist of the CI run of commit ab798d2, whose layout is the same) read 1.944 uA for the block and 1.945 uA for the model at 0.5 uA a side, and 10.01 uA and 9.87 uA at 5 uA and at 20 uA a side.

## Driving conditions and views

The driving conditions under which every binding row still holds with a real source and load (least Rs 788 kOhm a side, largest Cs 2.47 pF a side, DC common-mode current from 1.15 uA out of to 0.89 uA into each input, RL up to 277 kOhm, each as the datasheet rounds it toward the safe side, at the corners of the study) are found by the drive study, `make drive`, in doc/lowpass_drive.md. The datasheet, doc/lowpass_datasheet.md, is written by `make datasheet` from named runs of the three configurations that sign lowpass off (signoff/lowpass.toml, signoff/lowpass_crossings.toml and signoff/lowpass_centre.toml), each row at its worst over all three, and the xschem symbols under symbols/ by `make symbols`.
