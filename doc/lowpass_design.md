# lowpass design note

lowpass is the current-mode second-order gm-C low-pass filter of the 900 MHz receiver's baseband (the lead document, Section 2.3.3, Baseband Filtering), without its stop-band notch. It is built only from kotprim cells on nfet_01v8 and pfet_01v8 at 1.8 V. This note covers the schematic, which every binding row of the specification is held to until the layout exists.

## Circuit

The input current splits between a capacitor, a conductance and an inductor, and the inductor's current is the output. In the half circuit C = 2 C2, G = gm and L = 2 C3 / gm^2, so

    w0 = gm / (2 sqrt(C2 C3))       Q = sqrt(C2 / C3)       Zin(w0) = 1 / gm

and a maximally flat response (Q = 0.707) takes C2 = C3 / 2 and C3 = gm / (sqrt(2) w0).

| Part | Instances | Cells | Role |
|---|---|---|---|
| GR | xgr, xgrt | lp_pair, lp_ntail | gates and drains on the input nodes, the conductance G |
| G1 | xg1, xg1t | lp_pair, lp_ntail | input nodes to yp and yn, drains crossed, the gyrator's first half |
| G2 | xg2, xg2t | lp_pair, lp_ntail | yp and yn back to the input nodes, the gyrator's second half |
| GO | xgo, xgot | lp_pair, lp_ntail | yp and yn to outp and outn, the output current |
| C2, C3 | xcm | lp_cmain | floating between the inputs and between yp and yn, each in two anti-parallel halves |
| loads | xlf*, xlc*, xlyf*, xlyc*, xlo* | lp_pfix6, lp_pctl2, lp_pfix3, lp_pctl1, lp_punit4 | pmos current sources, three quarters fixed from pb and a quarter from the common-mode loop |
| common-mode loops | xs1, xc1, xc1t, xc1d and xs2, xc2, xc2t, xc2d | lp_rsense, lp_cmfb_pair, lp_nunit, lp_pctl2 | sense through two 1.04 MOhm res_xhigh_po, compare with cmref, drive the controlled loads |
| compensation | xcc | lp_ccomp | 0.2 pF across each sense resistor and 0.41 pF from each loop's pmos gate to vdd |
| common-mode reference | xcrp, xcrn, xcrr | lp_punit4, lp_replica, lp_rcm | one side of an input pair at 2.5 uA on 120 kOhm of res_high_po |
| reference | xrefp, xrefn1, xrefn8, xrefr | lp_ref_pmirror, lp_ref_n1, lp_ref_n8, lp_rbias | self-biased PTAT reference, K = 8, over 33 kOhm of res_high_po |
| start-up | xsup1, xsup2, xsus, xsuk | lp_su_pull, lp_su_sense, lp_su_kick | pulls pg down while ng sits at ground |
| distribution | xdcopy, xdnb, xdpbn, xdpb | lp_ref_pcopy, lp_nunit, lp_punit4 | copies the reference to nb, which biases every tail, and to pb |

Each transconductor is an nmos common-centroid pair of 4/1 um fingers, four a side (16/1 um a side), on a 5 uA tail. The pmos devices of sky130 need 1.1 V to 1.36 V of source-gate voltage at 2.5 uA, so the pairs are nmos only and every branch holds one pmos. The outputs of GO are held at 0.9 V by the load, and GO's pmos sources come from pb like its tail, so only mismatch reaches the load as a DC current.

The common mode of the inputs and of y is referred to cmref, the gate of a replica of one side of an input pair at 2.5 uA, standing on lp_rcm. The pairs' tails therefore keep about the replica's 0.3 V on lp_rcm when the threshold rises at ss and -40 C. Each loop senses its common mode at the middle of two 1.04 MOhm res_xhigh_po, compares it with cmref in a small nmos pair, and drives a quarter of the load current through a pmos diode. The loads take three quarters of their current from pb, so a loop needs only a small correction and its loop gain stays low. A capacitor across each sense resistor cancels the pole of the sense node, and a capacitor from each loop's pmos gate to vdd slows the loop.

The reference is a self-biased PTAT loop. A 1:1 pmos mirror (lp_ref_pmirror) feeds lp_ref_n1 and lp_ref_n8, eight times wider, with lp_rbias under the wider one. Near weak inversion the current is about n Vt ln(8) over the resistor, 84 mV across 33 kOhm, or 2.5 uA at tt and 27 C. Its weak-inversion gm over Id then falls with temperature as the current rises, so gm and f0 stay nearly flat. The bias resistor is res_high_po, whose temperature coefficients ngspice applies (design review R1). While the reference is off, ng sits at ground, the sense device lp_su_sense is off, su is pulled up by two long pmos in series, and lp_su_kick pulls pg down until current flows. The start-up branch draws 0.16 uA to 0.48 uA once the reference runs.

## Sizing

`designs/lowpass/sizing.py` runs the operating point of the schematic at tt and 27 C in ngspice, sums the gm of the four fingers of each side of every pair, and sizes C3 and C2 from the gyrator's gm (the geometric mean of G1 and G2). C3 has 32 units and C2 16, each a multiple of four so that both anti-parallel halves pair about the centre of the array, and the script sets the side of the square unit. `make lowpass` writes the schematic netlist with the same script (`--netlist`).

| Quantity | Value |
|---|---|
| gm of one side, GR, G1, G2 and GO | 54.95 uS |
| C3 = gm / (sqrt(2) w0) at f0 = 1.0 MHz | 6.184 pF |
| C2 = C3 / 2 | 3.092 pF |
| unit side for 32 units of C3 | 9.68 um, as committed in designs/lowpass/cells/lp_cmain.toml |
| Zin(100 kHz), bandpass formula | 2.574 kOhm |
| Zin(w0) = 1 / gm of GR | 18.20 kOhm |

These are the script's output on 2026-12-21 (`python3 designs/lowpass/sizing.py`). The 54.95 uS is under the architecture's 56 uS, because the tail mirror delivers 4.9 uA with 0.30 V across it. C3 is sized from the realised gm, as design review R3 asks.

`tests/test_lowpass_sizing.py` compares the formula with ngspice's .ac of the schematic at tt and 27 C. Zin reads 2.623 kOhm at 100 kHz against 2.574 kOhm (1.9 % high) and 17.45 kOhm at f0 against 18.20 kOhm (4.1 % low, the output resistance of the loads and pairs). The test holds 5 % at 100 kHz and 10 % at f0. C2 and C3 swapped would double Zin at 100 kHz, and half or twice the gm would halve or double it at f0. The same test holds the committed unit within 1 % of the script's C3.

## Operating point

From ngspice .op of the schematic with the ac bench's sources, on 2026-12-21.

| Node or current | tt, 1.8 V, 27 C | ss, 1.62 V, -40 C | ff, 1.98 V, 85 C |
|---|---|---|---|
| inputs and y, common mode | 0.931 V | 0.903 V | 0.960 V |
| cmref | 0.933 V | 0.910 V | 0.958 V |
| tail node of GR | 0.303 V | 0.231 V | 0.369 V |
| pg, reference pmos gate | 0.618 V | 0.356 V | 0.874 V |
| pb, load pmos gate | 0.661 V | 0.399 V | 0.918 V |
| cmg1, controlled pmos gate | 0.670 V | 0.403 V | 0.930 V |
| reference current | 2.51 uA | 2.06 uA | 2.77 uA |
| supply current | 37.3 uA | 30.2 uA | 43.1 uA |

At ss, 1.62 V and -40 C the tail mirror keeps 0.23 V across it, the reference's pmos mirror 1.26 V of source-gate voltage, and lp_ref_n8 0.29 V from drain to source.

## Margins on the schematic

`signoff run signoff/lowpass.toml` on 2026-12-21, every row on the schematic (items ROW/schematic, build/signoff/lowpass/spec/values.csv). The gain is the lowest of the three frequencies.

| Corner | f3db (MHz) | gain (dB) | attenuation (dB) | supply (uA) | Zin (kOhm) |
|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | 0.919 | -0.305 | 41.17 | 30.9 | 2.824 |
| tt, 1.8 V, 27 C | 0.954 | -0.287 | 40.52 | 37.3 | 2.623 |
| tt, 1.8 V, 85 C | 0.956 | -0.288 | 40.48 | 42.7 | 2.613 |
| ss, 1.62 V, -40 C | 0.906 | -0.310 | 41.41 | 30.2 | 2.904 |
| ss, 1.62 V, 27 C | 0.944 | -0.291 | 40.69 | 36.8 | 2.676 |
| ss, 1.62 V, 85 C | 0.948 | -0.292 | 40.62 | 42.2 | 2.655 |
| ff, 1.98 V, -40 C | 0.929 | -0.301 | 40.97 | 31.5 | 2.761 |
| ff, 1.98 V, 27 C | 0.962 | -0.285 | 40.38 | 37.8 | 2.582 |
| ff, 1.98 V, 85 C | 0.961 | -0.286 | 40.37 | 43.1 | 2.581 |
| limit | 0.7 to 1.4 | -1.5 to 1.5 | at least 30 | at most 50 | at most 5 |
| worst margin | 0.206 MHz low side | 1.19 dB | 10.37 dB | 6.9 uA | 2.10 kOhm |

f3db sits at 0.91 to 0.96 MHz rather than 1.0 MHz, because the devices load the capacitor nodes beyond C2 and C3. Its low side has 23 % of margin, which the passive corners of the bias study will use most. The supply rises with temperature as the PTAT reference does.

The 30-sample mismatch row gives sigma over mean of f3db of 2.74 % at tt (limit 5 %). sizing.py predicts 2.46 % from the kit's Pelgrom coefficients and the gm over Id of the operating point. The reference's nmos pair (1.60 %) and the copy from the reference to the distribution (1.38 %) move every gm together, and each tail adds 1.50 % to its own cell, of which f3db sees about 1.13 %. A 30-sample sigma scatters about 13 %, so the two agree.

ngspice's gmin stepping put one mismatch sample into a false operating point, with y at -0.83 V and a sense node at -1092 V, through the behavioural body of res_xhigh_po. signoff/lowpass.toml sets `rshunt=1e12`, which draws 1 pA at 1 V from every node, and the sample then solves normally.

## Common-mode loops

`benches/cm.sp` runs one transient from the operating point. At 5 us a common-mode current of 0.5 uA steps into each input, and at 25 us vdd steps up by 50 mV, each in 10 ns. For the input common mode, (v(inp) + v(inn)) / 2, and the y common mode, (v(yp) + v(yn)) / 2, it prints after each step the shift, the overshoot (the largest excursion beyond the range from the value before the step to the final value) and the settling time into a band of 1 mV or 10 % of the shift, whichever is larger. A loop still moving at the end of its 19.9 us window reads 15 us or more. The bench and its comparison with an ideal model of known loops are described in the tests (tests/test_cm_bench.py, tests/test_ac_bench.py).

The rows are the project's own, held at tt, ss and ff at -40, 27 and 85 C.

| Row | Limit | Why |
|---|---|---|
| settling, each step and each loop | at most 2 us | a common-mode disturbance must be gone within a few periods of the 1 MHz band, and a loop still moving at the end of the window reads 15 us or more |
| overshoot of the input common mode, current step | at most 150 mV | the step charges the nodes' common-mode capacitance before the loop answers, and 150 mV above the final value still leaves the loads 0.5 V of source-drain voltage at ss and 1.62 V |
| overshoot, every other step and loop | at most 20 mV | a 50 mV step of vdd, or a common-mode step at the inputs, must not carry y or the inputs far past their new level |

Figures from `signoff run signoff/lowpass.toml` on 2026-12-21, on the schematic (build/signoff/lowpass/spec/values.csv). The current step moves the input common mode by 41 mV to 47 mV and y by -1.6 mV to -1.9 mV, and the vdd step moves both by about 3.7 mV.

| Corner | current step, input (overshoot mV, settle us) | current step, y | vdd step, input | vdd step, y |
|---|---|---|---|---|
| tt, -40 C | 86.3, 0.398 | 5.40, 0.516 | 6.14, 0.365 | 4.61, 0.176 |
| tt, 27 C | 79.8, 0.337 | 5.83, 0.466 | 5.88, 0.308 | 4.61, 0.230 |
| tt, 85 C | 76.9, 0.376 | 5.45, 0.439 | 5.72, 0.227 | 4.64, 0.226 |
| ss, -40 C | 83.2, 0.384 | 7.00, 0.521 | 6.96, 0.368 | 5.28, 0.251 |
| ss, 27 C | 77.2, 0.330 | 6.79, 0.469 | 6.46, 0.305 | 5.20, 0.243 |
| ss, 85 C | 74.3, 0.308 | 6.29, 0.440 | 6.14, 0.227 | 5.17, 0.235 |
| ff, -40 C | 89.3, 0.408 | 4.00, 0.438 | 5.89, 0.364 | 4.40, 0.171 |
| ff, 27 C | 81.9, 0.408 | 4.77, 0.459 | 5.66, 0.310 | 4.40, 0.220 |
| ff, 85 C | 78.7, 0.381 | 4.51, 0.429 | 5.53, 0.225 | 4.44, 0.218 |

Every loop settles within 0.53 us. The input loop's overshoot at the current step is larger than its shift, because 1 uA flows into the input nodes for about 0.1 us before the loop takes it up. Each loop drives only a quarter of the load current, which keeps its gain low, and the capacitors of lp_ccomp cancel the pole of the sense node and slow the pmos gate, so neither loop rings.

## Not done yet

The start-up bench, the bias study with its crossings, the layout, the extraction and the planted faults come in later steps, and each stands in signoff/pending.
